.option method=gear reltol=1e-4

.include ../../benches/ota1_fixture.inc

* output-stage replicas at this op-amp's bias
vline1 xdut.ib1 ib1 0
vline2 xdut.ib2 ib2 0

.control
set stage = 1
.endc

.include opamp_measure.inc
