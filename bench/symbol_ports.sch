v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {krestel_bias.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -150 -220 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -150 -200 0 0 {name=l2 sig_type=std_logic lab=vdd_su}
C {lab_pin.sym} -150 -160 0 0 {name=l3 sig_type=std_logic lab=ena}
C {lab_pin.sym} -150 -140 0 0 {name=l4 sig_type=std_logic lab=en0}
C {lab_pin.sym} -150 -120 0 0 {name=l5 sig_type=std_logic lab=en1}
C {lab_pin.sym} -150 -100 0 0 {name=l6 sig_type=std_logic lab=en2}
C {lab_pin.sym} -150 -80 0 0 {name=l7 sig_type=std_logic lab=en3}
C {lab_pin.sym} -150 -40 0 0 {name=l8 sig_type=std_logic lab=tc4}
C {lab_pin.sym} -150 -20 0 0 {name=l9 sig_type=std_logic lab=tc3}
C {lab_pin.sym} -150 0 0 0 {name=l10 sig_type=std_logic lab=tc2}
C {lab_pin.sym} -150 20 0 0 {name=l11 sig_type=std_logic lab=tc1}
C {lab_pin.sym} -150 40 0 0 {name=l12 sig_type=std_logic lab=tc0}
C {lab_pin.sym} -150 80 0 0 {name=l13 sig_type=std_logic lab=r14}
C {lab_pin.sym} -150 100 0 0 {name=l14 sig_type=std_logic lab=r13}
C {lab_pin.sym} -150 120 0 0 {name=l15 sig_type=std_logic lab=r12}
C {lab_pin.sym} -150 140 0 0 {name=l16 sig_type=std_logic lab=r11}
C {lab_pin.sym} -150 160 0 0 {name=l17 sig_type=std_logic lab=r10}
C {lab_pin.sym} 150 -100 0 1 {name=l18 sig_type=std_logic lab=iout0}
C {lab_pin.sym} 150 -60 0 1 {name=l19 sig_type=std_logic lab=iout1}
C {lab_pin.sym} 150 -20 0 1 {name=l20 sig_type=std_logic lab=iout2}
C {lab_pin.sym} 150 20 0 1 {name=l21 sig_type=std_logic lab=iout3}
C {lab_pin.sym} 150 120 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 150 160 0 1 {name=l23 sig_type=std_logic lab=vss_su}
