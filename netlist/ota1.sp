* first op-amp: ota, its common-mode feedback and the offset trim

.subckt ota1 vdd vss inp inn outp outn vcmo vcmi p1 p1b p2 p2b ibias ibtrim t0 t1 t2 t3 t4 t5
xamp vdd vss inp inn outp outn cmctl cmref ibias x1p x1n trimcm ota
xcmfb vdd vss outp outn cmctl cmref vcmo p1 p1b p2 p2b cmfb

* A higher code steers more current into x1n, which raises outp, so the modulator
* counts more ones. The dac also adds 63 units to the first stage at every code,
* about 4 uA that follows vcmi/R and not the op-amp bias. Its icm output copies them
* into trimcm, and the op-amp's diode there sinks them back out of x1p and x1n.
xtrim vdd vss t0 t1 t2 t3 t4 t5 x1n x1p vcmi ibtrim trimcm trim_dac

.ends ota1
