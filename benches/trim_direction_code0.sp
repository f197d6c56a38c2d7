ALAMID trim direction, calibration sampling at code 0 with +0.2 V applied
.include ../netlist/ota1.sp
.include ../netlist/ota2.sp
.include ../netlist/integrator1.sp
.include ../netlist/integrator2.sp
.include ../netlist/modulator.sp
.include modulator_drive.inc
.include strobe_steps.inc

* cal asserted, so the applied input must not reach the count
.param vin=0.2
.param cal=1
.param code=0

.control
set num_threads=1
save bit vdd xdut.p1 xdut.x2p xdut.x2n
tran 20n 133.5u 0 10n
.endc

.include decisions.inc
.end
