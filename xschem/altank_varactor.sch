v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {inversion-mode varactor, gate on the tank, source and drain on vtune, on the kit's rf card:
96 fingers of 2/0.35 um a side. The channel's loss grows with the square of the length, and 0.5 um
fingers left a q of 7.8 where the channel is weakly inverted (about 16 at 0.35 um, tt)} -160 -220 0 0 0.2 0.2 {}
T {vtune decoupling, eight 43 um squares of about 2.8 pF: the channel charge pumps vtune at twice
the oscillation frequency, and behind the loop filter's 10 kohm this holds the ripple under 10 mV} 140 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -100 0 0 0 {name=M1 l=0.35u w=2u ng=1 m=96 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l1 sig_type=std_logic lab=vtune}
C {lab_pin.sym} -120 0 0 0 {name=l2 sig_type=std_logic lab=tankp}
C {lab_pin.sym} -80 30 0 1 {name=l3 sig_type=std_logic lab=vtune}
C {lab_pin.sym} -80 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 100 0 0 1 {name=M2 l=0.35u w=2u ng=1 m=96 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -30 0 0 {name=l5 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 120 0 0 1 {name=l6 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 80 30 0 0 {name=l7 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 80 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=tankp}
C {iopin.sym} -300 -140 0 0 {name=p2 lab=tankn}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=vtune}
C {iopin.sym} -300 -100 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 40 0 0 {name=C1 model=cap_cmim w=43e-6 l=43e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 10 0 0 {name=l9 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 240 70 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 320 40 0 0 {name=C2 model=cap_cmim w=43e-6 l=43e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 10 0 0 {name=l11 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 320 70 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 40 0 0 {name=C3 model=cap_cmim w=43e-6 l=43e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 10 0 0 {name=l13 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 400 70 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 40 0 0 {name=C4 model=cap_cmim w=43e-6 l=43e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 10 0 0 {name=l15 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 480 70 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 560 40 0 0 {name=C5 model=cap_cmim w=43e-6 l=43e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 10 0 0 {name=l17 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 560 70 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 640 40 0 0 {name=C6 model=cap_cmim w=43e-6 l=43e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 10 0 0 {name=l19 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 640 70 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 40 0 0 {name=C7 model=cap_cmim w=43e-6 l=43e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 10 0 0 {name=l21 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 720 70 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 40 0 0 {name=C8 model=cap_cmim w=43e-6 l=43e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 10 0 0 {name=l23 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 800 70 0 0 {name=l24 sig_type=std_logic lab=vss}
