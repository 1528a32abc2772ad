krestel_bias stab: core loop gain by double injection at x
.include cells/krestel_bias.spice
.include bench/loads.sp
.include bench/dut.sp

vsup sup 0 {vdd}
rsup sup vdd 1
vsu vdd vdd_su 0
xpins vdd tc4 tc3 tc2 tc1 tc0 r14 r13 r12 r11 r10 trim_pins tc=16 r1=16

* blocks instanced apart, mp_a's drain (xo) broken from the rest of x
xstartup vdd_su 0 0 x vp vc run hold krestel_startup
xcore x vp sb tap 0 krestel_core
xtrim vdd 0 x sb tap tc4 tc3 tc2 tc1 tc0 r14 r13 r12 r11 r10 stby krestel_trim
xmirror vdd 0 vp vc xo iout0 iout1 iout2 iout3 off0 off1 off2 off3 krestel_mirror
xenable vdd 0 vdd vdd vdd vdd vdd vp x run stby off0 off1 off2 off3 hold krestel_enable
cwx x 0 30f
cwvp vp 0 30f
cwsb sb 0 20f
cwtap tap 0 20f

vz xo x dc 0 ac 1
iz 0 x dc 0 ac 0

vs0 iout0 l0 0
vs1 iout1 l1 0
vs2 iout2 l2 0
vs3 iout3 l3 0
xl0 l0 0 load_lna
xl1 l1 0 load_mixer
xl2 l2 0 load_vco
xl3 l3 0 load_lobuf

.nodeset v(vp)={vdd-1.1} v(x)=0.8

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
op
let iout0 = i(vs0)
let iout1 = i(vs1)
let iout2 = i(vs2)
let iout3 = i(vs3)
wrdata stab_op.dat iout0 iout1 iout2 iout3

ac dec 20 10 1g
alter @vz[acmag] = 0
alter @iz[acmag] = 1
ac dec 20 10 1g
let tv = ac1.v(xo) / ac1.v(x)
let ti = i(vz) / (1 + i(vz))
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata stab.dat tv_re tv_im ti_re ti_im
.endc
.end
