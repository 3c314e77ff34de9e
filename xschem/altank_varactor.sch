v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {inversion-mode varactor, gate on the tank, source and drain on vtune:
170 um a side gives about 0.33 pF of large-signal delta C differential at typical, 0.25 pF at fast_hot;
0.5 um length keeps Q above 40 with 2 um fingers} -160 -220 0 0 0.2 0.2 {}
T {about 1 pF of decoupling on vtune, ahead of the loop filter's 10 kohm} 140 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=M1 l=0.5u w=170u ng=85 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l1 sig_type=std_logic lab=vtune}
C {lab_pin.sym} -120 0 0 0 {name=l2 sig_type=std_logic lab=tankp}
C {lab_pin.sym} -80 30 0 1 {name=l3 sig_type=std_logic lab=vtune}
C {lab_pin.sym} -80 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 1 {name=M2 l=0.5u w=170u ng=85 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -30 0 0 {name=l5 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 120 0 0 1 {name=l6 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 80 30 0 0 {name=l7 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 80 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 40 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 10 0 0 {name=l9 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 240 70 0 0 {name=l10 sig_type=std_logic lab=vss}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=tankp}
C {iopin.sym} -300 -140 0 0 {name=p2 lab=tankn}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=vtune}
C {iopin.sym} -300 -100 0 0 {name=p4 lab=vss}
