v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -130 -240 130 -240 130 180 -130 180 -130 -240 {}
L 7 -150 -220 -130 -220 {}
L 7 -150 -200 -130 -200 {}
L 7 150 120 130 120 {}
L 7 150 -100 130 -100 {}
L 7 150 -60 130 -60 {}
L 7 150 -20 130 -20 {}
L 7 150 20 130 20 {}
L 7 -150 -40 -130 -40 {}
L 7 -150 -20 -130 -20 {}
L 7 -150 0 -130 0 {}
L 7 -150 20 -130 20 {}
L 7 -150 40 -130 40 {}
L 7 -150 80 -130 80 {}
L 7 -150 100 -130 100 {}
L 7 -150 120 -130 120 {}
L 7 -150 140 -130 140 {}
L 7 -150 160 -130 160 {}
L 7 -150 -160 -130 -160 {}
L 7 -150 -140 -130 -140 {}
L 7 -150 -120 -130 -120 {}
L 7 -150 -100 -130 -100 {}
L 7 -150 -80 -130 -80 {}
L 7 150 160 130 160 {}
B 5 -152.5 -222.5 -147.5 -217.5 {name=vdd dir=inout}
B 5 -152.5 -202.5 -147.5 -197.5 {name=vdd_su dir=inout}
B 5 147.5 117.5 152.5 122.5 {name=vss dir=inout}
B 5 147.5 -102.5 152.5 -97.5 {name=iout0 dir=out}
B 5 147.5 -62.5 152.5 -57.5 {name=iout1 dir=out}
B 5 147.5 -22.5 152.5 -17.5 {name=iout2 dir=out}
B 5 147.5 17.5 152.5 22.5 {name=iout3 dir=out}
B 5 -152.5 -42.5 -147.5 -37.5 {name=tc4 dir=in}
B 5 -152.5 -22.5 -147.5 -17.5 {name=tc3 dir=in}
B 5 -152.5 -2.5 -147.5 2.5 {name=tc2 dir=in}
B 5 -152.5 17.5 -147.5 22.5 {name=tc1 dir=in}
B 5 -152.5 37.5 -147.5 42.5 {name=tc0 dir=in}
B 5 -152.5 77.5 -147.5 82.5 {name=r14 dir=in}
B 5 -152.5 97.5 -147.5 102.5 {name=r13 dir=in}
B 5 -152.5 117.5 -147.5 122.5 {name=r12 dir=in}
B 5 -152.5 137.5 -147.5 142.5 {name=r11 dir=in}
B 5 -152.5 157.5 -147.5 162.5 {name=r10 dir=in}
B 5 -152.5 -162.5 -147.5 -157.5 {name=ena dir=in}
B 5 -152.5 -142.5 -147.5 -137.5 {name=en0 dir=in}
B 5 -152.5 -122.5 -147.5 -117.5 {name=en1 dir=in}
B 5 -152.5 -102.5 -147.5 -97.5 {name=en2 dir=in}
B 5 -152.5 -82.5 -147.5 -77.5 {name=en3 dir=in}
B 5 147.5 157.5 152.5 162.5 {name=vss_su dir=inout}
T {vdd} -125 -226 0 0 0.2 0.2 {}
T {vdd_su} -125 -206 0 0 0.2 0.2 {}
T {vss} 125 114 0 1 0.2 0.2 {}
T {iout0} 125 -106 0 1 0.2 0.2 {}
T {iout1} 125 -66 0 1 0.2 0.2 {}
T {iout2} 125 -26 0 1 0.2 0.2 {}
T {iout3} 125 14 0 1 0.2 0.2 {}
T {tc4} -125 -46 0 0 0.2 0.2 {}
T {tc3} -125 -26 0 0 0.2 0.2 {}
T {tc2} -125 -6 0 0 0.2 0.2 {}
T {tc1} -125 14 0 0 0.2 0.2 {}
T {tc0} -125 34 0 0 0.2 0.2 {}
T {r14} -125 74 0 0 0.2 0.2 {}
T {r13} -125 94 0 0 0.2 0.2 {}
T {r12} -125 114 0 0 0.2 0.2 {}
T {r11} -125 134 0 0 0.2 0.2 {}
T {r10} -125 154 0 0 0.2 0.2 {}
T {ena} -125 -166 0 0 0.2 0.2 {}
T {en0} -125 -146 0 0 0.2 0.2 {}
T {en1} -125 -126 0 0 0.2 0.2 {}
T {en2} -125 -106 0 0 0.2 0.2 {}
T {en3} -125 -86 0 0 0.2 0.2 {}
T {vss_su} 125 154 0 1 0.2 0.2 {}
T {@symname} -40 -250 0 0 0.3 0.3 {}
T {@name} 130 -260 0 0 0.2 0.2 {}
