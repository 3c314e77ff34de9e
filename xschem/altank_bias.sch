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
T {enable and one-shot} -80 -340 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Men_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p6 sig_type=std_logic lab=en_n}
C {lab_pin.sym} -20 0 0 0 {name=p7 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 0 1 {name=p8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=p9 sig_type=std_logic lab=vss}
T {minimum logic} -40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=Pen_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=p10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -120 0 0 {name=p11 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -90 0 1 {name=p12 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 20 -120 0 1 {name=p13 sig_type=std_logic lab=vdd}
T {minimum logic} -40 -75 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=Men_buf l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=p14 sig_type=std_logic lab=en_buf}
C {lab_pin.sym} 240 0 0 0 {name=p15 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 280 30 0 1 {name=p16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=p17 sig_type=std_logic lab=vss}
T {minimum logic} 220 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -120 0 0 {name=Pen_buf l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -150 0 1 {name=p18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 -120 0 0 {name=p19 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 280 -90 0 1 {name=p20 sig_type=std_logic lab=en_buf}
C {lab_pin.sym} 280 -120 0 1 {name=p21 sig_type=std_logic lab=vdd}
T {minimum logic} 220 -75 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 -60 0 0 {name=Rdelay w=0.5e-6 l=45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -90 0 1 {name=p22 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 520 -30 0 1 {name=p23 sig_type=std_logic lab=delay}
T {about 23 kohm with cdelay sets a one-shot of 18 ns (ff, bcs) to 30 ns (ss, wcs)} 480 -15 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 120 0 0 {name=Cdelay model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 90 0 1 {name=p24 sig_type=std_logic lab=delay}
C {lab_pin.sym} 520 150 0 1 {name=p25 sig_type=std_logic lab=vss}
T {about 1.35 pf} 480 165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=Mlate l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=p26 sig_type=std_logic lab=en_late}
C {lab_pin.sym} 760 0 0 0 {name=p27 sig_type=std_logic lab=delay}
C {lab_pin.sym} 800 30 0 1 {name=p28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=p29 sig_type=std_logic lab=vss}
T {minimum logic} 740 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -120 0 0 {name=Plate l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -150 0 1 {name=p30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 -120 0 0 {name=p31 sig_type=std_logic lab=delay}
C {lab_pin.sym} 800 -90 0 1 {name=p32 sig_type=std_logic lab=en_late}
C {lab_pin.sym} 800 -120 0 1 {name=p33 sig_type=std_logic lab=vdd}
T {minimum logic} 740 -75 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -240 0 0 {name=Ppulse_a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -270 0 1 {name=p34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -240 0 0 {name=p35 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 1060 -210 0 1 {name=p36 sig_type=std_logic lab=pulse_mid}
C {lab_pin.sym} 1060 -240 0 1 {name=p37 sig_type=std_logic lab=vdd}
T {series pair, twice the width} 1000 -195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -120 0 0 {name=Ppulse_b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -150 0 1 {name=p38 sig_type=std_logic lab=pulse_mid}
C {lab_pin.sym} 1020 -120 0 0 {name=p39 sig_type=std_logic lab=en_late}
C {lab_pin.sym} 1060 -90 0 1 {name=p40 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 1060 -120 0 1 {name=p41 sig_type=std_logic lab=vdd}
T {series pair, twice the width} 1000 -75 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=Mpulse_a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=p42 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 1020 0 0 0 {name=p43 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 1060 30 0 1 {name=p44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=p45 sig_type=std_logic lab=vss}
T {minimum logic} 1000 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=Mpulse_b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=p46 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 1280 0 0 0 {name=p47 sig_type=std_logic lab=en_late}
C {lab_pin.sym} 1320 30 0 1 {name=p48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=p49 sig_type=std_logic lab=vss}
T {minimum logic} 1260 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=Mpulse_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=p50 sig_type=std_logic lab=pulse_n}
C {lab_pin.sym} 1540 0 0 0 {name=p51 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 1580 30 0 1 {name=p52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=p53 sig_type=std_logic lab=vss}
T {minimum logic} 1520 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -120 0 0 {name=Ppulse_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -150 0 1 {name=p54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 -120 0 0 {name=p55 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 1580 -90 0 1 {name=p56 sig_type=std_logic lab=pulse_n}
C {lab_pin.sym} 1580 -120 0 1 {name=p57 sig_type=std_logic lab=vdd}
T {minimum logic} 1520 -75 0 0 0.15 0.15 {}
T {diode and filter} -80 380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=Mdiode l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=p58 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 500 0 0 {name=p59 sig_type=std_logic lab=vdiode}
C {lab_pin.sym} 20 530 0 1 {name=p60 sig_type=std_logic lab=diode_foot}
C {lab_pin.sym} 20 500 0 1 {name=p61 sig_type=std_logic lab=vss}
T {one mirror unit at the tail length} -40 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=Mdiode_foot l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=p62 sig_type=std_logic lab=diode_foot}
C {lab_pin.sym} -20 640 0 0 {name=p63 sig_type=std_logic lab=en_buf}
C {lab_pin.sym} 20 670 0 1 {name=p64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 640 0 1 {name=p65 sig_type=std_logic lab=vss}
T {one unit of the tails' foot switch, so the mirror sees the same drop} -40 685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 500 0 0 {name=Mclose l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 470 0 1 {name=p66 sig_type=std_logic lab=iref}
C {lab_pin.sym} 240 500 0 0 {name=p67 sig_type=std_logic lab=en_buf}
C {lab_pin.sym} 280 530 0 1 {name=p68 sig_type=std_logic lab=vdiode}
C {lab_pin.sym} 280 500 0 1 {name=p69 sig_type=std_logic lab=vss}
T {closes the diode, no dc; l=0.3u has the lower vt} 220 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 500 0 0 {name=Miref_pd l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 470 0 1 {name=p70 sig_type=std_logic lab=iref}
C {lab_pin.sym} 500 500 0 0 {name=p71 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 540 530 0 1 {name=p72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 500 0 1 {name=p73 sig_type=std_logic lab=vss}
T {small, power-down only} 480 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 500 0 0 {name=Mdiode_pd l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 470 0 1 {name=p74 sig_type=std_logic lab=vdiode}
C {lab_pin.sym} 760 500 0 0 {name=p75 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 800 530 0 1 {name=p76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 500 0 1 {name=p77 sig_type=std_logic lab=vss}
T {small, power-down only} 740 545 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1040 500 0 0 {name=Rfilter w=1e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 470 0 1 {name=p78 sig_type=std_logic lab=vdiode}
C {lab_pin.sym} 1040 530 0 1 {name=p79 sig_type=std_logic lab=vfilter}
T {about 600 ohm, settling tau near 10 ns with the diode's 1/gm} 1000 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 500 0 0 {name=Mfilter l=0.3u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 470 0 1 {name=p80 sig_type=std_logic lab=vfilter}
C {lab_pin.sym} 1280 500 0 0 {name=p81 sig_type=std_logic lab=pulse_n}
C {lab_pin.sym} 1320 530 0 1 {name=p82 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1320 500 0 1 {name=p83 sig_type=std_logic lab=vss}
T {l=0.3u for the lower vt, under 600 ohm at ss cold} 1260 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 500 0 0 {name=Mdummy l=0.3u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 470 0 1 {name=p84 sig_type=std_logic lab=vfilter}
C {lab_pin.sym} 1540 500 0 0 {name=p85 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 1580 530 0 1 {name=p86 sig_type=std_logic lab=vfilter}
C {lab_pin.sym} 1580 500 0 1 {name=p87 sig_type=std_logic lab=vss}
T {same as mfilter, cancels its channel charge} 1520 545 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1820 500 0 0 {name=Cfilter model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=p88 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1820 530 0 1 {name=p89 sig_type=std_logic lab=vss}
T {0.3 pf beside about 2 pf of tail gates} 1780 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 500 0 0 {name=Mvbt_pd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 470 0 1 {name=p90 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2060 500 0 0 {name=p91 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 2100 530 0 1 {name=p92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 500 0 1 {name=p93 sig_type=std_logic lab=vss}
T {discharges a few pf at power-down} 2040 545 0 0 0.15 0.15 {}
T {fast charge} -80 760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=Pboost l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=p94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 880 0 0 {name=p95 sig_type=std_logic lab=pulse_n}
C {lab_pin.sym} 20 910 0 1 {name=p96 sig_type=std_logic lab=boost_source}
C {lab_pin.sym} 20 880 0 1 {name=p97 sig_type=std_logic lab=vdd}
T {500 ua at about 50 mv drop} -40 925 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 880 0 0 {name=Mgate l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 850 0 1 {name=p98 sig_type=std_logic lab=vdiode}
C {lab_pin.sym} 240 880 0 0 {name=p99 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 280 910 0 1 {name=p100 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 280 880 0 1 {name=p101 sig_type=std_logic lab=vss}
T {gate only, no dc; l=0.3u has the lower vt} 220 925 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 880 0 0 {name=Mgate_pd l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 1 {name=p102 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 500 880 0 0 {name=p103 sig_type=std_logic lab=pulse_n}
C {lab_pin.sym} 540 910 0 1 {name=p104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 880 0 1 {name=p105 sig_type=std_logic lab=vss}
T {holds the mirror off} 480 925 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 880 0 0 {name=Mmirror l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 850 0 1 {name=p106 sig_type=std_logic lab=boost_gate}
C {lab_pin.sym} 760 880 0 0 {name=p107 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 800 910 0 1 {name=p108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 880 0 1 {name=p109 sig_type=std_logic lab=vss}
T {two units, 100 ua} 740 925 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 880 0 0 {name=Mboost_pd l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 850 0 1 {name=p110 sig_type=std_logic lab=boost_gate}
C {lab_pin.sym} 1020 880 0 0 {name=p111 sig_type=std_logic lab=pulse_n}
C {lab_pin.sym} 1060 910 0 1 {name=p112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 880 0 1 {name=p113 sig_type=std_logic lab=vss}
T {presets the boost gate low} 1000 925 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 880 0 0 {name=Pboost_in l=0.5u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 850 0 1 {name=p114 sig_type=std_logic lab=boost_source}
C {lab_pin.sym} 1280 880 0 0 {name=p115 sig_type=std_logic lab=boost_gate}
C {lab_pin.sym} 1320 910 0 1 {name=p116 sig_type=std_logic lab=boost_gate}
C {lab_pin.sym} 1320 880 0 1 {name=p117 sig_type=std_logic lab=vdd}
T {wide, low vsg keeps the mirror drain up} 1260 925 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 880 0 0 {name=Pboost_out l=0.5u w=158u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 850 0 1 {name=p118 sig_type=std_logic lab=boost_source}
C {lab_pin.sym} 1540 880 0 0 {name=p119 sig_type=std_logic lab=boost_gate}
C {lab_pin.sym} 1580 910 0 1 {name=p120 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1580 880 0 1 {name=p121 sig_type=std_logic lab=vdd}
T {3.3 times the input: 4 times landed the tail 2 to 18% high, worst at ff and 1.32 V,
where the mirror's drain sits highest; now 1 to 15% low} 1520 925 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 880 0 0 {name=Mreplica l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 850 0 1 {name=p122 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1800 880 0 0 {name=p123 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1840 910 0 1 {name=p124 sig_type=std_logic lab=replica_foot}
C {lab_pin.sym} 1840 880 0 1 {name=p125 sig_type=std_logic lab=vss}
T {eight units at eight times iref} 1780 925 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1020 0 0 {name=Mreplica_foot l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 990 0 1 {name=p126 sig_type=std_logic lab=replica_foot}
C {lab_pin.sym} 1800 1020 0 0 {name=p127 sig_type=std_logic lab=en_buf}
C {lab_pin.sym} 1840 1050 0 1 {name=p128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 1020 0 1 {name=p129 sig_type=std_logic lab=vss}
T {eight units of the foot switch, as under the main diode} 1780 1065 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 880 0 0 {name=Mreplica_sw l=0.3u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 850 0 1 {name=p130 sig_type=std_logic lab=replica}
C {lab_pin.sym} 2060 880 0 0 {name=p131 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 2100 910 0 1 {name=p132 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2100 880 0 1 {name=p133 sig_type=std_logic lab=vss}
T {l=0.3u for the lower vt, wide for a fast charge} 2040 925 0 0 0.15 0.15 {}
