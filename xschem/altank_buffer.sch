v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {about 560 ohm, the full 0.9 mA tail drops 0.5 V} 20 -250 0 0 0.2 0.2 {}
T {about 560 ohm, the full 0.9 mA tail drops 0.5 V} 340 -250 0 0 0.2 0.2 {}
T {8u/0.13u: gm.r about 1.8 at the crossing, 19 fF or less on the tank} -260 50 0 0 0.2 0.2 {}
T {8u/0.13u: gm.r about 1.8 at the crossing, 19 fF or less on the tank} 360 50 0 0 0.2 0.2 {}
T {near the swing peaks (gate vdd+0.27 V, drain vdd-0.5 V) the conducting side
is in triode while the other is off, so the tail current is still steered} -260 80 0 0 0.2 0.2 {}
T {18 mirror units of 4u/1u on vbt, 0.9 mA} 200 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=2u l=4.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -170 0 1 {name=l2 sig_type=std_logic lab=outn}
C {sg13g2_pr/rppd.sym} 320 -200 0 0 {name=R2 w=2u l=4.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -230 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -170 0 1 {name=l4 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 0 0 0 {name=M1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} -40 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 0 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 1 {name=M2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 360 0 0 1 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 150 0 0 {name=M3 l=1u w=72u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 120 0 1 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 140 150 0 0 {name=l14 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 180 180 0 1 {name=l15 sig_type=std_logic lab=foot}
C {lab_pin.sym} 180 150 0 1 {name=l16 sig_type=std_logic lab=vss}
C {ipin.sym} -300 -260 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -240 0 0 {name=p2 lab=inn}
C {opin.sym} -260 -220 0 0 {name=p3 lab=outp}
C {opin.sym} -260 -200 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=vbt}
C {ipin.sym} -300 -170 0 0 {name=p8 lab=en}
C {iopin.sym} -300 -160 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -140 0 0 {name=p7 lab=vss}
T {foot switch, 18 units of 4 um at minimum length like the bias diode's own:
in power-down it stacks under the off tail and cuts its leakage about 20 times} 200 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 250 0 0 {name=M4 l=0.13u w=72u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 220 0 1 {name=l17 sig_type=std_logic lab=foot}
C {lab_pin.sym} 140 250 0 0 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} 180 280 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 250 0 1 {name=l20 sig_type=std_logic lab=vss}
