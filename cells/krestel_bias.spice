* krestel_bias: the five blocks wired

.subckt krestel_bias vdd vdd_su vss iout0 iout1 iout2 iout3 tc4 tc3 tc2 tc1 tc0 r14 r13 r12 r11 r10 ena en0 en1 en2 en3 vss_su
xstartup vdd_su vss vss_su x vp vc run hold krestel_startup
xcore x vp sb tap vss krestel_core
xtrim vdd vss x sb tap tc4 tc3 tc2 tc1 tc0 r14 r13 r12 r11 r10 stby krestel_trim
xmirror vdd vss vp vc x iout0 iout1 iout2 iout3 off0 off1 off2 off3 krestel_mirror
xenable vdd vss ena en0 en1 en2 en3 vp x run stby off0 off1 off2 off3 hold krestel_enable
.ends krestel_bias
