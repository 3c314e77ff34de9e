v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {typed out by draw_bias.py} -300 -480 0 0 0.3 0.3 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=en}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=iref}
C {opin.sym} -300 -360 0 0 {name=p3 lab=vbt}
C {iopin.sym} -300 -340 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -320 0 0 {name=p5 lab=vss}
T {enable and fast-charge one-shot} -80 -340 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Men_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p6 sig_type=std_logic lab=en_n}
C {lab_pin.sym} -20 0 0 0 {name=p7 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 0 1 {name=p8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=p9 sig_type=std_logic lab=vss}
T {drives both one-shots and the pull-downs} -40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=Pen_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=p10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -120 0 0 {name=p11 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -90 0 1 {name=p12 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 20 -120 0 1 {name=p13 sig_type=std_logic lab=vdd}
T {drives both one-shots and the pull-downs} -40 -75 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=Men_buf l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=p14 sig_type=std_logic lab=en_buf}
C {lab_pin.sym} 240 0 0 0 {name=p15 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 280 30 0 1 {name=p16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=p17 sig_type=std_logic lab=vss}
T {drives 200u of foot switches} 220 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -120 0 0 {name=Pen_buf l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -150 0 1 {name=p18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 -120 0 0 {name=p19 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 280 -90 0 1 {name=p20 sig_type=std_logic lab=en_buf}
C {lab_pin.sym} 280 -120 0 1 {name=p21 sig_type=std_logic lab=vdd}
T {drives 200u of foot switches} 220 -75 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 -60 0 0 {name=Rdelay w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -90 0 1 {name=p22 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 520 -30 0 1 {name=p23 sig_type=std_logic lab=delay}
T {about 52 kohm with cdelay: a one-shot of about 40 ns (ff, bcs) to 65 ns (ss, wcs), long enough for the boost to land at ss, bcs and 85 c} 480 -15 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 120 0 0 {name=Cdelay model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 90 0 1 {name=p24 sig_type=std_logic lab=delay}
C {lab_pin.sym} 520 150 0 1 {name=p25 sig_type=std_logic lab=vss}
T {about 1.35 pf} 480 165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -240 0 0 {name=Pdelay_reset l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -270 0 1 {name=p26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -240 0 0 {name=p27 sig_type=std_logic lab=en_buf}
C {lab_pin.sym} 540 -210 0 1 {name=p28 sig_type=std_logic lab=delay}
C {lab_pin.sym} 540 -240 0 1 {name=p29 sig_type=std_logic lab=vdd}
T {recharges the delay node within a few ns of en falling, so every enable gets a full pulse} 480 -195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=Mlate l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=p30 sig_type=std_logic lab=en_late}
C {lab_pin.sym} 760 0 0 0 {name=p31 sig_type=std_logic lab=delay}
C {lab_pin.sym} 800 30 0 1 {name=p32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=p33 sig_type=std_logic lab=vss}
T {minimum logic} 740 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -120 0 0 {name=Plate l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -150 0 1 {name=p34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 -120 0 0 {name=p35 sig_type=std_logic lab=delay}
C {lab_pin.sym} 800 -90 0 1 {name=p36 sig_type=std_logic lab=en_late}
C {lab_pin.sym} 800 -120 0 1 {name=p37 sig_type=std_logic lab=vdd}
T {minimum logic} 740 -75 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -240 0 0 {name=Ppulse_a l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -270 0 1 {name=p38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -240 0 0 {name=p39 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 1060 -210 0 1 {name=p40 sig_type=std_logic lab=pulse_mid}
C {lab_pin.sym} 1060 -240 0 1 {name=p41 sig_type=std_logic lab=vdd}
T {series pair, wide for a fast edge} 1000 -195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -120 0 0 {name=Ppulse_b l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -150 0 1 {name=p42 sig_type=std_logic lab=pulse_mid}
C {lab_pin.sym} 1020 -120 0 0 {name=p43 sig_type=std_logic lab=en_late}
C {lab_pin.sym} 1060 -90 0 1 {name=p44 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 1060 -120 0 1 {name=p45 sig_type=std_logic lab=vdd}
T {series pair, wide for a fast edge} 1000 -75 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=Mpulse_a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=p46 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 1020 0 0 0 {name=p47 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 1060 30 0 1 {name=p48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=p49 sig_type=std_logic lab=vss}
T {minimum logic} 1000 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=Mpulse_b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=p50 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 1280 0 0 0 {name=p51 sig_type=std_logic lab=en_late}
C {lab_pin.sym} 1320 30 0 1 {name=p52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=p53 sig_type=std_logic lab=vss}
T {minimum logic} 1260 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=Mpulse_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=p54 sig_type=std_logic lab=pulse_n}
C {lab_pin.sym} 1540 0 0 0 {name=p55 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 1580 30 0 1 {name=p56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=p57 sig_type=std_logic lab=vss}
T {drives pboost and the pull-downs} 1520 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -120 0 0 {name=Ppulse_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -150 0 1 {name=p58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 -120 0 0 {name=p59 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 1580 -90 0 1 {name=p60 sig_type=std_logic lab=pulse_n}
C {lab_pin.sym} 1580 -120 0 1 {name=p61 sig_type=std_logic lab=vdd}
T {drives pboost and the pull-downs} 1520 -75 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=Mpulse_drive l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=p62 sig_type=std_logic lab=pulse_drive}
C {lab_pin.sym} 1800 0 0 0 {name=p63 sig_type=std_logic lab=pulse_n}
C {lab_pin.sym} 1840 30 0 1 {name=p64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 0 0 1 {name=p65 sig_type=std_logic lab=vss}
T {drives the t-switch gates, about 1 pf} 1780 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -120 0 0 {name=Ppulse_drive l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -150 0 1 {name=p66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 -120 0 0 {name=p67 sig_type=std_logic lab=pulse_n}
C {lab_pin.sym} 1840 -90 0 1 {name=p68 sig_type=std_logic lab=pulse_drive}
C {lab_pin.sym} 1840 -120 0 1 {name=p69 sig_type=std_logic lab=vdd}
T {drives the t-switch gates, about 1 pf} 1780 -75 0 0 0.15 0.15 {}
T {bypass one-shot} -80 240 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=Rwindow w=0.5e-6 l=122e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=p70 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 0 330 0 1 {name=p71 sig_type=std_logic lab=window_delay}
T {about 360 kohm with cwindow: about 1 us} -40 345 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=Cwindow model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 450 0 1 {name=p72 sig_type=std_logic lab=window_delay}
C {lab_pin.sym} 0 510 0 1 {name=p73 sig_type=std_logic lab=vss}
T {about 4 pf} -40 525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 240 0 0 {name=Pwindow_reset l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 210 0 1 {name=p74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 240 0 0 {name=p75 sig_type=std_logic lab=en_buf}
C {lab_pin.sym} 280 270 0 1 {name=p76 sig_type=std_logic lab=window_delay}
C {lab_pin.sym} 280 240 0 1 {name=p77 sig_type=std_logic lab=vdd}
T {recharges cwindow within about 1 ns of en falling, so a 5 ns power-down gets a full bypass} 220 285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 360 0 0 {name=Mwindow_late l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 330 0 1 {name=p78 sig_type=std_logic lab=window_late}
C {lab_pin.sym} 500 360 0 0 {name=p79 sig_type=std_logic lab=window_delay}
C {lab_pin.sym} 540 390 0 1 {name=p80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 360 0 1 {name=p81 sig_type=std_logic lab=vss}
T {minimum logic} 480 405 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 240 0 0 {name=Pwindow_late l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 210 0 1 {name=p82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 240 0 0 {name=p83 sig_type=std_logic lab=window_delay}
C {lab_pin.sym} 540 270 0 1 {name=p84 sig_type=std_logic lab=window_late}
C {lab_pin.sym} 540 240 0 1 {name=p85 sig_type=std_logic lab=vdd}
T {minimum logic} 480 285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 120 0 0 {name=Pbypass_a l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 90 0 1 {name=p86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 120 0 0 {name=p87 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 800 150 0 1 {name=p88 sig_type=std_logic lab=bypass_mid1}
C {lab_pin.sym} 800 120 0 1 {name=p89 sig_type=std_logic lab=vdd}
T {three in series, three times the width} 740 165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 240 0 0 {name=Pbypass_b l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 210 0 1 {name=p90 sig_type=std_logic lab=bypass_mid1}
C {lab_pin.sym} 760 240 0 0 {name=p91 sig_type=std_logic lab=window_late}
C {lab_pin.sym} 800 270 0 1 {name=p92 sig_type=std_logic lab=bypass_mid2}
C {lab_pin.sym} 800 240 0 1 {name=p93 sig_type=std_logic lab=vdd}
T {three in series, three times the width} 740 285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 360 0 0 {name=Pbypass_c l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 330 0 1 {name=p94 sig_type=std_logic lab=bypass_mid2}
C {lab_pin.sym} 760 360 0 0 {name=p95 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 800 390 0 1 {name=p96 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 800 360 0 1 {name=p97 sig_type=std_logic lab=vdd}
T {bypass is en, not the fast charge, inside the window} 740 405 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 360 0 0 {name=Mbypass_a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 330 0 1 {name=p98 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 1020 360 0 0 {name=p99 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 1060 390 0 1 {name=p100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 360 0 1 {name=p101 sig_type=std_logic lab=vss}
T {minimum logic} 1000 405 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 360 0 0 {name=Mbypass_b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 330 0 1 {name=p102 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 1280 360 0 0 {name=p103 sig_type=std_logic lab=window_late}
C {lab_pin.sym} 1320 390 0 1 {name=p104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 360 0 1 {name=p105 sig_type=std_logic lab=vss}
T {minimum logic} 1260 405 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 360 0 0 {name=Mbypass_c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 330 0 1 {name=p106 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 1540 360 0 0 {name=p107 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 1580 390 0 1 {name=p108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 360 0 1 {name=p109 sig_type=std_logic lab=vss}
T {minimum logic} 1520 405 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 360 0 0 {name=Mbypass_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 330 0 1 {name=p110 sig_type=std_logic lab=bypass_n}
C {lab_pin.sym} 1800 360 0 0 {name=p111 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 1840 390 0 1 {name=p112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 360 0 1 {name=p113 sig_type=std_logic lab=vss}
T {minimum logic} 1780 405 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 240 0 0 {name=Pbypass_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 210 0 1 {name=p114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 240 0 0 {name=p115 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 1840 270 0 1 {name=p116 sig_type=std_logic lab=bypass_n}
C {lab_pin.sym} 1840 240 0 1 {name=p117 sig_type=std_logic lab=vdd}
T {minimum logic} 1780 285 0 0 0.15 0.15 {}
T {diode and filter} -80 740 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=Mdiode l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=p118 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 860 0 0 {name=p119 sig_type=std_logic lab=vdiode}
C {lab_pin.sym} 20 890 0 1 {name=p120 sig_type=std_logic lab=diode_foot}
C {lab_pin.sym} 20 860 0 1 {name=p121 sig_type=std_logic lab=vss}
T {one mirror unit at the tail length} -40 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=Mdiode_foot l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=p122 sig_type=std_logic lab=diode_foot}
C {lab_pin.sym} -20 1000 0 0 {name=p123 sig_type=std_logic lab=en_buf}
C {lab_pin.sym} 20 1030 0 1 {name=p124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=p125 sig_type=std_logic lab=vss}
T {one unit of the tails' foot switch, so the mirror sees the same drop} -40 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 860 0 0 {name=Mclose l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 830 0 1 {name=p126 sig_type=std_logic lab=iref}
C {lab_pin.sym} 240 860 0 0 {name=p127 sig_type=std_logic lab=en_buf}
C {lab_pin.sym} 280 890 0 1 {name=p128 sig_type=std_logic lab=vdiode}
C {lab_pin.sym} 280 860 0 1 {name=p129 sig_type=std_logic lab=vss}
T {closes the diode, no dc; l=0.3u has the lower vt} 220 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 860 0 0 {name=Miref_pd l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 830 0 1 {name=p130 sig_type=std_logic lab=iref}
C {lab_pin.sym} 500 860 0 0 {name=p131 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 540 890 0 1 {name=p132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 860 0 1 {name=p133 sig_type=std_logic lab=vss}
T {small, power-down only} 480 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 860 0 0 {name=Mdiode_pd l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 830 0 1 {name=p134 sig_type=std_logic lab=vdiode}
C {lab_pin.sym} 760 860 0 0 {name=p135 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 800 890 0 1 {name=p136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 860 0 1 {name=p137 sig_type=std_logic lab=vss}
T {small, power-down only} 740 905 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1040 800 0 0 {name=Rtail w=0.5e-6 l=170e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 770 0 1 {name=p138 sig_type=std_logic lab=vdiode}
C {lab_pin.sym} 1040 830 0 1 {name=p139 sig_type=std_logic lab=vbt}
T {about 500 kohm: with ctail a pole near 9 khz, so the mirror's noise is 40 db down at 1 mhz} 1000 845 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1040 0 0 {name=Ctail model=cap_cmim w=146e-6 l=146e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1010 0 1 {name=p140 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1040 1070 0 1 {name=p141 sig_type=std_logic lab=vss}
T {about 32 pf beside 2.6 pf of tail gates; its charge is what the fast charge delivers} 1000 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 860 0 0 {name=Mbypass l=0.3u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 830 0 1 {name=p142 sig_type=std_logic lab=vdiode}
C {lab_pin.sym} 1540 860 0 0 {name=p143 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 1580 890 0 1 {name=p144 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1580 860 0 1 {name=p145 sig_type=std_logic lab=vss}
T {l=0.3u for the lower vt; wide, so the diode's own 1/gm sets the bypass time constant} 1520 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 860 0 0 {name=Mbypass_dummy l=0.3u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 830 0 1 {name=p146 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1800 860 0 0 {name=p147 sig_type=std_logic lab=bypass_n}
C {lab_pin.sym} 1840 890 0 1 {name=p148 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1840 860 0 1 {name=p149 sig_type=std_logic lab=vss}
T {half of mbypass, takes back its channel charge on ctail's side} 1780 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 860 0 0 {name=Mvbt_pd_a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 830 0 1 {name=p150 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2060 860 0 0 {name=p151 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 2100 890 0 1 {name=p152 sig_type=std_logic lab=vbt_pd_mid}
C {lab_pin.sym} 2100 860 0 1 {name=p153 sig_type=std_logic lab=vss}
T {stacked pair: holds vbt at vss in power-down, and its off leakage sees the stack} 2040 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1000 0 0 {name=Mvbt_pd_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 970 0 1 {name=p154 sig_type=std_logic lab=vbt_pd_mid}
C {lab_pin.sym} 2060 1000 0 0 {name=p155 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 2100 1030 0 1 {name=p156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1000 0 1 {name=p157 sig_type=std_logic lab=vss}
T {stacked pair} 2040 1045 0 0 0.15 0.15 {}
T {fast charge} -80 1200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=Pboost l=0.13u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=p158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1320 0 0 {name=p159 sig_type=std_logic lab=pulse_n}
C {lab_pin.sym} 20 1350 0 1 {name=p160 sig_type=std_logic lab=boost_source}
C {lab_pin.sym} 20 1320 0 1 {name=p161 sig_type=std_logic lab=vdd}
T {about 2 ma at 50 mv drop} -40 1365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1320 0 0 {name=Mgate l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1290 0 1 {name=p162 sig_type=std_logic lab=vdiode}
C {lab_pin.sym} 240 1320 0 0 {name=p163 sig_type=std_logic lab=pulse_drive}
C {lab_pin.sym} 280 1350 0 1 {name=p164 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 280 1320 0 1 {name=p165 sig_type=std_logic lab=vss}
T {gate only, no dc; l=0.3u has the lower vt} 220 1365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1320 0 0 {name=Mgate_pd l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1290 0 1 {name=p166 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 500 1320 0 0 {name=p167 sig_type=std_logic lab=pulse_n}
C {lab_pin.sym} 540 1350 0 1 {name=p168 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1320 0 1 {name=p169 sig_type=std_logic lab=vss}
T {holds the mirror off} 480 1365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1320 0 0 {name=Mmirror l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1290 0 1 {name=p170 sig_type=std_logic lab=boost_gate}
C {lab_pin.sym} 760 1320 0 0 {name=p171 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 800 1350 0 1 {name=p172 sig_type=std_logic lab=mirror_foot}
C {lab_pin.sym} 800 1320 0 1 {name=p173 sig_type=std_logic lab=vss}
T {two units at l=2u, matched to the replica rather than the diode; small, so its gate follows vdiode fast} 740 1365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1460 0 0 {name=Mmirror_foot l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1430 0 1 {name=p174 sig_type=std_logic lab=mirror_foot}
C {lab_pin.sym} 760 1460 0 0 {name=p175 sig_type=std_logic lab=en_buf}
C {lab_pin.sym} 800 1490 0 1 {name=p176 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1460 0 1 {name=p177 sig_type=std_logic lab=vss}
T {two units of the foot switch, as under the replica} 740 1505 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1320 0 0 {name=Mboost_pd l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1290 0 1 {name=p178 sig_type=std_logic lab=boost_gate}
C {lab_pin.sym} 1020 1320 0 0 {name=p179 sig_type=std_logic lab=pulse_n}
C {lab_pin.sym} 1060 1350 0 1 {name=p180 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1320 0 1 {name=p181 sig_type=std_logic lab=vss}
T {presets the boost gate low} 1000 1365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1320 0 0 {name=Pboost_in l=0.5u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1290 0 1 {name=p182 sig_type=std_logic lab=boost_source}
C {lab_pin.sym} 1280 1320 0 0 {name=p183 sig_type=std_logic lab=boost_gate}
C {lab_pin.sym} 1320 1350 0 1 {name=p184 sig_type=std_logic lab=boost_gate}
C {lab_pin.sym} 1320 1320 0 1 {name=p185 sig_type=std_logic lab=vdd}
T {wide, low vsg keeps the mirror drain up} 1260 1365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1320 0 0 {name=Pboost_out l=0.5u w=720u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1290 0 1 {name=p186 sig_type=std_logic lab=boost_source}
C {lab_pin.sym} 1540 1320 0 0 {name=p187 sig_type=std_logic lab=boost_gate}
C {lab_pin.sym} 1580 1350 0 1 {name=p188 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1580 1320 0 1 {name=p189 sig_type=std_logic lab=vdd}
T {30 times the input, about 2 ma: 40% of the tail within 20 ns at ss} 1520 1365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1320 0 0 {name=Mreplica l=2u w=240u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1290 0 1 {name=p190 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1800 1320 0 0 {name=p191 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1840 1350 0 1 {name=p192 sig_type=std_logic lab=replica_foot}
C {lab_pin.sym} 1840 1320 0 1 {name=p193 sig_type=std_logic lab=vss}
T {60 units of the mirror's device: lands vbt where they sink the boost current} 1780 1365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1460 0 0 {name=Mreplica_foot l=0.13u w=240u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1430 0 1 {name=p194 sig_type=std_logic lab=replica_foot}
C {lab_pin.sym} 1800 1460 0 0 {name=p195 sig_type=std_logic lab=en_buf}
C {lab_pin.sym} 1840 1490 0 1 {name=p196 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 1460 0 1 {name=p197 sig_type=std_logic lab=vss}
T {60 units of the foot switch} 1780 1505 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1320 0 0 {name=Mreplica_sw l=0.3u w=120u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1290 0 1 {name=p198 sig_type=std_logic lab=replica}
C {lab_pin.sym} 2060 1320 0 0 {name=p199 sig_type=std_logic lab=pulse_drive}
C {lab_pin.sym} 2100 1350 0 1 {name=p200 sig_type=std_logic lab=charge_mid}
C {lab_pin.sym} 2100 1320 0 1 {name=p201 sig_type=std_logic lab=vss}
T {l=0.3u for the lower vt, wide for a fast charge} 2040 1365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1320 0 0 {name=Mcharge_sw l=0.3u w=120u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1290 0 1 {name=p202 sig_type=std_logic lab=charge_mid}
C {lab_pin.sym} 2320 1320 0 0 {name=p203 sig_type=std_logic lab=pulse_drive}
C {lab_pin.sym} 2360 1350 0 1 {name=p204 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2360 1320 0 1 {name=p205 sig_type=std_logic lab=vss}
T {second half of a t-switch, as wide} 2300 1365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1320 0 0 {name=Mcharge_hold l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1290 0 1 {name=p206 sig_type=std_logic lab=vdiode}
C {lab_pin.sym} 2580 1320 0 0 {name=p207 sig_type=std_logic lab=pulse_n}
C {lab_pin.sym} 2620 1350 0 1 {name=p208 sig_type=std_logic lab=charge_mid}
C {lab_pin.sym} 2620 1320 0 1 {name=p209 sig_type=std_logic lab=vss}
T {holds the t-switch's middle at vdiode once the charge ends, so no leakage crosses rtail} 2560 1365 0 0 0.15 0.15 {}
