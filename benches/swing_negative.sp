ALAMID modulator swing, -0.4 V differential input, 256-clock record after reset
.include ../netlist/ota1.sp
.include ../netlist/ota2.sp
.include ../netlist/integrator1.sp
.include ../netlist/integrator2.sp
.include ../netlist/modulator.sp
.include modulator_drive.inc
.include strobe_steps.inc
.include strobe_window.inc
.include swing_replica.inc

.param vin=-0.4
.param cal=0
.param code=32

.control
set num_threads=1
save bit vdd xdut.p1 xdut.x1p xdut.x1n xdut.x2p xdut.x2n
+ @n.xsource1.nsg13_lv_pmos[vdss] @n.xdriver1.nsg13_lv_nmos[vdss] @n.xcascode1.nsg13_lv_nmos[vdss]
+ @n.xsource2.nsg13_lv_pmos[vdss] @n.xdriver2.nsg13_lv_nmos[vdss] @n.xcascode2.nsg13_lv_nmos[vdss]
tran 20n 133.5u 0 10n
rusage all
.endc

.include decisions.inc
.include swing_margins.inc
.end
