* krestel_bias: the four blocks wired

.subckt krestel_bias vdd vdd_su vss iout0 iout1 iout2 iout3 tc4 tc3 tc2 tc1 tc0 r14 r13 r12 r11 r10
xstartup vdd_su vss x vp krestel_startup
xcore x vp sb tap vss krestel_core
xtrim vdd vss x sb tap tc4 tc3 tc2 tc1 tc0 r14 r13 r12 r11 r10 krestel_trim
xmirror vdd vss vp x iout0 iout1 iout2 iout3 krestel_mirror
.ends krestel_bias
