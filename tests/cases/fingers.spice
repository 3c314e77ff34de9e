* three fingers of one device, one written with source and drain swapped,
* two end fingers with larger drain areas, a finger on another gate, a
* longer one, a dummy, and wiring capacitance
.subckt cell a b g h vss
X0 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.40p ps=2.40u w=2u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.40p pd=2.40u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.40p ps=2.40u w=2u l=0.13u pre_layout=0
X3 a h b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.40p ps=2.40u w=2u l=0.13u pre_layout=0
X4 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.40p ps=2.40u w=2u l=1u pre_layout=0
X5 vss vss vss vss sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.13u pre_layout=0
X7 a g b vss sg13_lv_nmos ad=0.5p pd=2.38u as=0.40p ps=2.40u w=2u l=0.13u pre_layout=0
X8 b g a vss sg13_lv_nmos ad=0.40p pd=2.40u as=0.5p ps=2.38u w=2u l=0.13u pre_layout=0
X6 a b cap_cmim l=12.2u w=12.2u
Cw0 a b 1.5e-15
Cw1 a vss 2.25e-15
.ends cell
