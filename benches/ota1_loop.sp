first op-amp loop with its cmfb, trim dac, bias and integrator load

.option method=gear reltol=1e-4

.include ota1_fixture.inc
.include loop_measure.inc
.end
