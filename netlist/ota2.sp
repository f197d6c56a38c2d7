* second op-amp: ota and its common-mode feedback

.subckt ota2 vdd vss inp inn outp outn vcmo p1 p1b p2 p2b ibias
xamp vdd vss inp inn outp outn cmctl cmref ibias x1p x1n vss ota
xcmfb vdd vss outp outn cmctl cmref vcmo p1 p1b p2 p2b cmfb

cw1 cmctl vss 5f
cw2 cmref vss 5f
cw3 x1p vss 3f
cw4 x1n vss 3f
.ends ota2
