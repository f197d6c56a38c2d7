* unit counts of each capacitor a side, as in the integrator netlists
vcs1 cs1 0 dc 0 ac 1
xcs1p1 cs1 0 cap_cmim w=14.1u l=14.1u
xcs1p2 cs1 0 cap_cmim w=14.1u l=14.1u
xcs1p3 cs1 0 cap_cmim w=14.1u l=14.1u
xcs1p4 cs1 0 cap_cmim w=14.1u l=14.1u

vci1 ci1 0 dc 0 ac 1
xci1p1 ci1 0 cap_cmim w=14.1u l=14.1u
xci1p2 ci1 0 cap_cmim w=14.1u l=14.1u
xci1p3 ci1 0 cap_cmim w=14.1u l=14.1u
xci1p4 ci1 0 cap_cmim w=14.1u l=14.1u
xci1p5 ci1 0 cap_cmim w=14.1u l=14.1u
xci1p6 ci1 0 cap_cmim w=14.1u l=14.1u
xci1p7 ci1 0 cap_cmim w=14.1u l=14.1u
xci1p8 ci1 0 cap_cmim w=14.1u l=14.1u
xci1p9 ci1 0 cap_cmim w=14.1u l=14.1u
xci1p10 ci1 0 cap_cmim w=14.1u l=14.1u
xci1p11 ci1 0 cap_cmim w=14.1u l=14.1u
xci1p12 ci1 0 cap_cmim w=14.1u l=14.1u
xci1p13 ci1 0 cap_cmim w=14.1u l=14.1u
xci1p14 ci1 0 cap_cmim w=14.1u l=14.1u
xci1p15 ci1 0 cap_cmim w=14.1u l=14.1u
xci1p16 ci1 0 cap_cmim w=14.1u l=14.1u
xci1p17 ci1 0 cap_cmim w=14.1u l=14.1u
xci1p18 ci1 0 cap_cmim w=14.1u l=14.1u
xci1p19 ci1 0 cap_cmim w=14.1u l=14.1u
xci1p20 ci1 0 cap_cmim w=14.1u l=14.1u
xci1p21 ci1 0 cap_cmim w=14.1u l=14.1u
xci1p22 ci1 0 cap_cmim w=14.1u l=14.1u
xci1p23 ci1 0 cap_cmim w=14.1u l=14.1u
xci1p24 ci1 0 cap_cmim w=14.1u l=14.1u

vcload1 cload1 0 dc 0 ac 1
xcl1p1 cload1 0 cap_cmim w=14.1u l=14.1u
xcl1p2 cload1 0 cap_cmim w=14.1u l=14.1u

vcs2 cs2 0 dc 0 ac 1
xcs2p1 cs2 0 cap_cmim w=14.1u l=14.1u
xcs2p2 cs2 0 cap_cmim w=14.1u l=14.1u
xcs2p3 cs2 0 cap_cmim w=14.1u l=14.1u

vcd2 cd2 0 dc 0 ac 1
xcd2p1 cd2 0 cap_cmim w=14.1u l=14.1u

vci2 ci2 0 dc 0 ac 1
xci2p1 ci2 0 cap_cmim w=14.1u l=14.1u
xci2p2 ci2 0 cap_cmim w=14.1u l=14.1u
xci2p3 ci2 0 cap_cmim w=14.1u l=14.1u
xci2p4 ci2 0 cap_cmim w=14.1u l=14.1u

.control
set num_threads=1
ac lin 1 1meg 1meg
let cs1 = -imag(vcs1#branch) / (2 * pi * frequency)
echo "result cs1 $&cs1"
let ci1 = -imag(vci1#branch) / (2 * pi * frequency)
echo "result ci1 $&ci1"
let cload1 = -imag(vcload1#branch) / (2 * pi * frequency)
echo "result cload1 $&cload1"
let cs2 = -imag(vcs2#branch) / (2 * pi * frequency)
echo "result cs2 $&cs2"
let cd2 = -imag(vcd2#branch) / (2 * pi * frequency)
echo "result cd2 $&cd2"
let ci2 = -imag(vci2#branch) / (2 * pi * frequency)
echo "result ci2 $&ci2"
echo "result done 1"
.endc
