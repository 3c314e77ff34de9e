#!/bin/sh
# types out altank_bank.sch, whose units and drivers repeat; run from xschem/
unit() { x=$1; k=$2; g=$3; b=$4; cat <<EOF
C {sg13g2_pr/cap_cmim.sym} $((x-60)) -120 0 0 {name=C${k}a model=cap_cmim w=14.14e-6 l=14.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} $((x-60)) -150 0 0 {name=l${k}1 sig_type=std_logic lab=tankp}
C {lab_pin.sym} $((x-60)) -90 0 0 {name=l${k}2 sig_type=std_logic lab=sw${k}a}
C {sg13g2_pr/cap_cmim.sym} $((x+60)) -120 0 0 {name=C${k}b model=cap_cmim w=14.14e-6 l=14.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} $((x+60)) -150 0 0 {name=l${k}3 sig_type=std_logic lab=tankn}
C {lab_pin.sym} $((x+60)) -90 0 0 {name=l${k}4 sig_type=std_logic lab=sw${k}b}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} $x 0 0 0 {name=M${k} l=0.13u w=2u ng=1 m=32 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} $((x+20)) -30 0 1 {name=l${k}5 sig_type=std_logic lab=sw${k}a}
C {lab_pin.sym} $((x-20)) 0 0 0 {name=l${k}6 sig_type=std_logic lab=$g}
C {lab_pin.sym} $((x+20)) 30 0 1 {name=l${k}7 sig_type=std_logic lab=sw${k}b}
C {lab_pin.sym} $((x+20)) 0 0 1 {name=l${k}8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} $((x-60)) 140 0 0 {name=R${k}a w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} $((x-60)) 110 0 0 {name=l${k}9 sig_type=std_logic lab=sw${k}a}
C {lab_pin.sym} $((x-60)) 170 0 0 {name=l${k}10 sig_type=std_logic lab=$b}
C {sg13g2_pr/rppd.sym} $((x+60)) 140 0 0 {name=R${k}b w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} $((x+60)) 110 0 0 {name=l${k}11 sig_type=std_logic lab=sw${k}b}
C {lab_pin.sym} $((x+60)) 170 0 0 {name=l${k}12 sig_type=std_logic lab=$b}
EOF
}

inv() { x=$1; k=$2; a=$3; y=$4; source=${5:-vdd}; cat <<EOF
C {sg13g2_pr/sg13_lv_pmos.sym} $x 260 0 0 {name=MP${k} l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} $((x+20)) 230 0 1 {name=li${k}1 sig_type=std_logic lab=$source}
C {lab_pin.sym} $((x-20)) 260 0 0 {name=li${k}2 sig_type=std_logic lab=$a}
C {lab_pin.sym} $((x+20)) 290 0 1 {name=li${k}3 sig_type=std_logic lab=$y}
C {lab_pin.sym} $((x+20)) 260 0 1 {name=li${k}4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} $x 320 0 0 {name=MN${k} l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} $((x-20)) 320 0 0 {name=li${k}6 sig_type=std_logic lab=$a}
C {lab_pin.sym} $((x+20)) 350 0 1 {name=li${k}7 sig_type=std_logic lab=vss}
C {lab_pin.sym} $((x+20)) 320 0 1 {name=li${k}8 sig_type=std_logic lab=vss}
EOF
}

# off-state level: a chain of equal rppd segments from vdd, tapped after
# three, with its foot switched by en
divider() {
  set -- vdd voff_1 voff_2 voff voff_4 voff_5 voff_6 voff_7 voff_8 voff_9 voff_foot
  for k in 0 1 2 3 4 5 6 7 8 9; do
    x=$((700 + 80 * k))
    cat <<EOF
C {sg13g2_pr/rppd.sym} $x 140 0 0 {name=Rdiv$k w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} $x 110 0 0 {name=ld${k}a sig_type=std_logic lab=$1}
C {lab_pin.sym} $x 170 0 0 {name=ld${k}b sig_type=std_logic lab=$2}
EOF
    shift
  done
  cat <<'EOF'
C {sg13g2_pr/sg13_lv_nmos.sym} 700 320 0 0 {name=Mdiv l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 290 0 1 {name=ldf1 sig_type=std_logic lab=voff_foot}
C {lab_pin.sym} 680 320 0 0 {name=ldf2 sig_type=std_logic lab=en}
C {lab_pin.sym} 720 350 0 1 {name=ldf3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 320 0 1 {name=ldf4 sig_type=std_logic lab=vss}
EOF
}

{
cat <<'EOF'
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
EOF
unit 0 0 gate0 bias0
unit 240 1 gate1 bias1
unit 480 2 gate1 bias1
inv -360 0 b0 bias0 voff
inv -240 1 b0n gate0
inv -120 2 b1 bias1 voff
inv 0 3 b1n gate1
inv 120 4 b0 b0n
inv 240 5 b1 b1n
divider
cat <<'EOF'
C {iopin.sym} -560 -200 0 0 {name=p1 lab=tankp}
C {iopin.sym} -560 -180 0 0 {name=p2 lab=tankn}
C {ipin.sym} -560 -160 0 0 {name=p3 lab=b1}
C {ipin.sym} -560 -140 0 0 {name=p4 lab=b0}
C {iopin.sym} -560 -120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -560 -100 0 0 {name=p6 lab=vss}
C {ipin.sym} -560 -80 0 0 {name=p7 lab=en}
EOF
} > altank_bank.sch
