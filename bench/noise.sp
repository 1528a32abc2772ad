krestel_bias noise: output current noise at 100 kHz, trimmed codes
.include cells/krestel_bias.spice
.include bench/loads.sp
.include bench/dut.sp
.include bench/codes.sp

vsup sup 0 dc {vdd} ac 1
xf sup krestel_fixture tc={trimmed_tc} r1={trimmed_r1}

* each output's sense source read as 1 V/A
hs0 n0 0 v.xf.vs0 1
hs1 n1 0 v.xf.vs1 1
hs2 n2 0 v.xf.vs2 1
hs3 n3 0 v.xf.vs3 1

.nodeset v(xf.xdut.vp)={vdd-1.1} v(xf.xdut.x)=0.8

* klu gives wrong .noise results in this ngspice
.options klu=0 sparse

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
op
let iout0 = i(v.xf.vs0)
let iout1 = i(v.xf.vs1)
let iout2 = i(v.xf.vs2)
let iout3 = i(v.xf.vs3)
wrdata noise_op.dat iout0 iout1 iout2 iout3

noise v(n0) vsup lin 1 100k 100k
wrdata noise0.dat onoise_spectrum
noise v(n1) vsup lin 1 100k 100k
wrdata noise1.dat onoise_spectrum
noise v(n2) vsup lin 1 100k 100k
wrdata noise2.dat onoise_spectrum
noise v(n3) vsup lin 1 100k 100k
wrdata noise3.dat onoise_spectrum
.endc
.end
