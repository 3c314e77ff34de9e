v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {typed out by draw_bank.sh} -400 -460 0 0 0.2 0.2 {}
T {bit 0 unit: cap_cmim, switch, cap_cmim. 14.14 um squares give 0.30 pF a side, a 0.13 pF step differential} -400 -420 0 0 0.2 0.2 {}
T {switch 64 um at minimum length, 32 one-finger rf devices: ron about 11 ohm at typical, so on-state Q
is 23 at slow_hot with wcs cap_cmim at 2.87 GHz, above the top of code 1 (bank_q bench)} -400 -380 0 0 0.2 0.2 {}
T {rppd 0.5 um x 38 um (about 20 kohm) tie the switch nodes to the code's complement:
vss when on, voff when off, so the off switch stays off and its junctions are reverse biased} -400 -330 0 0 0.2 0.2 {}
T {bit 1 is two bit-0 units} -400 -280 0 0 0.2 0.2 {}
T {code drivers: the first inverter makes the bias line from voff, the other two the switch gate} -400 380 0 0 0.2 0.2 {}
T {voff: 0.7 of vdd from ten rppd of about 2.5 kohm (3 over 7), about 53 uA at 1.32 V while enabled,
none in power-down. 0.92 V at 1.32 V keeps the off switch's gate-drain peak under 1.5 V at fast_cold
and its junctions reverse biased through the swing. The six switch nodes (about 2.4 pF) start from vdd
at enable, and a 200 kohm divider took over 100 ns to bring them down, past the envelope's peak} 700 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -60 -120 0 0 {name=C0a model=cap_cmim w=14.14e-6 l=14.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -60 -150 0 0 {name=l01 sig_type=std_logic lab=tankp}
C {lab_pin.sym} -60 -90 0 0 {name=l02 sig_type=std_logic lab=sw0a}
C {sg13g2_pr/cap_cmim.sym} 60 -120 0 0 {name=C0b model=cap_cmim w=14.14e-6 l=14.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 -150 0 0 {name=l03 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 60 -90 0 0 {name=l04 sig_type=std_logic lab=sw0b}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 0 0 0 {name=M0 l=0.13u w=2u ng=1 m=32 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l05 sig_type=std_logic lab=sw0a}
C {lab_pin.sym} -20 0 0 0 {name=l06 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 20 30 0 1 {name=l07 sig_type=std_logic lab=sw0b}
C {lab_pin.sym} 20 0 0 1 {name=l08 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -60 140 0 0 {name=R0a w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 110 0 0 {name=l09 sig_type=std_logic lab=sw0a}
C {lab_pin.sym} -60 170 0 0 {name=l010 sig_type=std_logic lab=bias0}
C {sg13g2_pr/rppd.sym} 60 140 0 0 {name=R0b w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 110 0 0 {name=l011 sig_type=std_logic lab=sw0b}
C {lab_pin.sym} 60 170 0 0 {name=l012 sig_type=std_logic lab=bias0}
C {sg13g2_pr/cap_cmim.sym} 180 -120 0 0 {name=C1a model=cap_cmim w=14.14e-6 l=14.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 -150 0 0 {name=l11 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 180 -90 0 0 {name=l12 sig_type=std_logic lab=sw1a}
C {sg13g2_pr/cap_cmim.sym} 300 -120 0 0 {name=C1b model=cap_cmim w=14.14e-6 l=14.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -150 0 0 {name=l13 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 300 -90 0 0 {name=l14 sig_type=std_logic lab=sw1b}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 240 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=32 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l15 sig_type=std_logic lab=sw1a}
C {lab_pin.sym} 220 0 0 0 {name=l16 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 260 30 0 1 {name=l17 sig_type=std_logic lab=sw1b}
C {lab_pin.sym} 260 0 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 180 140 0 0 {name=R1a w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 110 0 0 {name=l19 sig_type=std_logic lab=sw1a}
C {lab_pin.sym} 180 170 0 0 {name=l110 sig_type=std_logic lab=bias1}
C {sg13g2_pr/rppd.sym} 300 140 0 0 {name=R1b w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 110 0 0 {name=l111 sig_type=std_logic lab=sw1b}
C {lab_pin.sym} 300 170 0 0 {name=l112 sig_type=std_logic lab=bias1}
C {sg13g2_pr/cap_cmim.sym} 420 -120 0 0 {name=C2a model=cap_cmim w=14.14e-6 l=14.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -150 0 0 {name=l21 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 420 -90 0 0 {name=l22 sig_type=std_logic lab=sw2a}
C {sg13g2_pr/cap_cmim.sym} 540 -120 0 0 {name=C2b model=cap_cmim w=14.14e-6 l=14.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 -150 0 0 {name=l23 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 540 -90 0 0 {name=l24 sig_type=std_logic lab=sw2b}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 480 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=32 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l25 sig_type=std_logic lab=sw2a}
C {lab_pin.sym} 460 0 0 0 {name=l26 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 500 30 0 1 {name=l27 sig_type=std_logic lab=sw2b}
C {lab_pin.sym} 500 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 420 140 0 0 {name=R2a w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 110 0 0 {name=l29 sig_type=std_logic lab=sw2a}
C {lab_pin.sym} 420 170 0 0 {name=l210 sig_type=std_logic lab=bias1}
C {sg13g2_pr/rppd.sym} 540 140 0 0 {name=R2b w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 110 0 0 {name=l211 sig_type=std_logic lab=sw2b}
C {lab_pin.sym} 540 170 0 0 {name=l212 sig_type=std_logic lab=bias1}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 260 0 0 {name=MP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -340 230 0 1 {name=li01 sig_type=std_logic lab=voff}
C {lab_pin.sym} -380 260 0 0 {name=li02 sig_type=std_logic lab=b0}
C {lab_pin.sym} -340 290 0 1 {name=li03 sig_type=std_logic lab=bias0}
C {lab_pin.sym} -340 260 0 1 {name=li04 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 320 0 0 {name=MN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 320 0 0 {name=li06 sig_type=std_logic lab=b0}
C {lab_pin.sym} -340 350 0 1 {name=li07 sig_type=std_logic lab=vss}
C {lab_pin.sym} -340 320 0 1 {name=li08 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 260 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 230 0 1 {name=li11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -260 260 0 0 {name=li12 sig_type=std_logic lab=b0n}
C {lab_pin.sym} -220 290 0 1 {name=li13 sig_type=std_logic lab=gate0}
C {lab_pin.sym} -220 260 0 1 {name=li14 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 320 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 320 0 0 {name=li16 sig_type=std_logic lab=b0n}
C {lab_pin.sym} -220 350 0 1 {name=li17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 320 0 1 {name=li18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 260 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 230 0 1 {name=li21 sig_type=std_logic lab=voff}
C {lab_pin.sym} -140 260 0 0 {name=li22 sig_type=std_logic lab=b1}
C {lab_pin.sym} -100 290 0 1 {name=li23 sig_type=std_logic lab=bias1}
C {lab_pin.sym} -100 260 0 1 {name=li24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 320 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 320 0 0 {name=li26 sig_type=std_logic lab=b1}
C {lab_pin.sym} -100 350 0 1 {name=li27 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 320 0 1 {name=li28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=li31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=li32 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 20 290 0 1 {name=li33 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 20 260 0 1 {name=li34 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 320 0 0 {name=li36 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 20 350 0 1 {name=li37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=li38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 260 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 230 0 1 {name=li41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 260 0 0 {name=li42 sig_type=std_logic lab=b0}
C {lab_pin.sym} 140 290 0 1 {name=li43 sig_type=std_logic lab=b0n}
C {lab_pin.sym} 140 260 0 1 {name=li44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 320 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 320 0 0 {name=li46 sig_type=std_logic lab=b0}
C {lab_pin.sym} 140 350 0 1 {name=li47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 320 0 1 {name=li48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 260 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 230 0 1 {name=li51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 260 0 0 {name=li52 sig_type=std_logic lab=b1}
C {lab_pin.sym} 260 290 0 1 {name=li53 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 260 260 0 1 {name=li54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 320 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 320 0 0 {name=li56 sig_type=std_logic lab=b1}
C {lab_pin.sym} 260 350 0 1 {name=li57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 320 0 1 {name=li58 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 700 140 0 0 {name=Rdiv0 w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 110 0 0 {name=ld0a sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 170 0 0 {name=ld0b sig_type=std_logic lab=voff_1}
C {sg13g2_pr/rppd.sym} 780 140 0 0 {name=Rdiv1 w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 110 0 0 {name=ld1a sig_type=std_logic lab=voff_1}
C {lab_pin.sym} 780 170 0 0 {name=ld1b sig_type=std_logic lab=voff_2}
C {sg13g2_pr/rppd.sym} 860 140 0 0 {name=Rdiv2 w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 110 0 0 {name=ld2a sig_type=std_logic lab=voff_2}
C {lab_pin.sym} 860 170 0 0 {name=ld2b sig_type=std_logic lab=voff}
C {sg13g2_pr/rppd.sym} 940 140 0 0 {name=Rdiv3 w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 110 0 0 {name=ld3a sig_type=std_logic lab=voff}
C {lab_pin.sym} 940 170 0 0 {name=ld3b sig_type=std_logic lab=voff_4}
C {sg13g2_pr/rppd.sym} 1020 140 0 0 {name=Rdiv4 w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 110 0 0 {name=ld4a sig_type=std_logic lab=voff_4}
C {lab_pin.sym} 1020 170 0 0 {name=ld4b sig_type=std_logic lab=voff_5}
C {sg13g2_pr/rppd.sym} 1100 140 0 0 {name=Rdiv5 w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 110 0 0 {name=ld5a sig_type=std_logic lab=voff_5}
C {lab_pin.sym} 1100 170 0 0 {name=ld5b sig_type=std_logic lab=voff_6}
C {sg13g2_pr/rppd.sym} 1180 140 0 0 {name=Rdiv6 w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1180 110 0 0 {name=ld6a sig_type=std_logic lab=voff_6}
C {lab_pin.sym} 1180 170 0 0 {name=ld6b sig_type=std_logic lab=voff_7}
C {sg13g2_pr/rppd.sym} 1260 140 0 0 {name=Rdiv7 w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 110 0 0 {name=ld7a sig_type=std_logic lab=voff_7}
C {lab_pin.sym} 1260 170 0 0 {name=ld7b sig_type=std_logic lab=voff_8}
C {sg13g2_pr/rppd.sym} 1340 140 0 0 {name=Rdiv8 w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1340 110 0 0 {name=ld8a sig_type=std_logic lab=voff_8}
C {lab_pin.sym} 1340 170 0 0 {name=ld8b sig_type=std_logic lab=voff_9}
C {sg13g2_pr/rppd.sym} 1420 140 0 0 {name=Rdiv9 w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 110 0 0 {name=ld9a sig_type=std_logic lab=voff_9}
C {lab_pin.sym} 1420 170 0 0 {name=ld9b sig_type=std_logic lab=voff_foot}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 320 0 0 {name=Mdiv l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 290 0 1 {name=ldf1 sig_type=std_logic lab=voff_foot}
C {lab_pin.sym} 680 320 0 0 {name=ldf2 sig_type=std_logic lab=en}
C {lab_pin.sym} 720 350 0 1 {name=ldf3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 320 0 1 {name=ldf4 sig_type=std_logic lab=vss}
C {iopin.sym} -560 -200 0 0 {name=p1 lab=tankp}
C {iopin.sym} -560 -180 0 0 {name=p2 lab=tankn}
C {ipin.sym} -560 -160 0 0 {name=p3 lab=b1}
C {ipin.sym} -560 -140 0 0 {name=p4 lab=b0}
C {iopin.sym} -560 -120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -560 -100 0 0 {name=p6 lab=vss}
C {ipin.sym} -560 -80 0 0 {name=p7 lab=en}
