v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cross-coupled pair at minimum length, one-finger rf devices: 200 um a side gives
G_active/G_tank of 2.86 at typical and 2.11 at slow_hot in code 3 at its worst tune level (loopgain bench)} -140 -240 0 0 0.2 0.2 {}
T {tail: 48 mirror units of 4u/1u from vbt (2.4 mA), long for low 1/f noise, vdsat near 0.25 V} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -100 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=100 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l1 sig_type=std_logic lab=tankp}
C {lab_pin.sym} -120 0 0 0 {name=l2 sig_type=std_logic lab=tankn}
C {lab_pin.sym} -80 30 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} -80 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 100 0 0 1 {name=M2 l=0.13u w=2u ng=1 m=100 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -30 0 0 {name=l5 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 120 0 0 1 {name=l6 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 80 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 80 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M3 l=1u w=192u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 120 0 0 {name=l10 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 20 150 0 1 {name=l11 sig_type=std_logic lab=foot}
C {lab_pin.sym} 20 120 0 1 {name=l12 sig_type=std_logic lab=vss}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=tankp}
C {iopin.sym} -300 -140 0 0 {name=p2 lab=tankn}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=vbt}
C {ipin.sym} -300 -110 0 0 {name=p5 lab=en}
C {iopin.sym} -300 -100 0 0 {name=p4 lab=vss}
T {foot switch, 48 units of 4 um at minimum length like the bias diode's own:
in power-down it stacks under the off tail and cuts its leakage about 20 times} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M4 l=0.13u w=192u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l13 sig_type=std_logic lab=foot}
C {lab_pin.sym} -20 250 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 280 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l16 sig_type=std_logic lab=vss}
