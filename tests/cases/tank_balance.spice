* tank nets with their wiring capacitance in the forms that Magic writes, a
* device capacitor and a second subcircuit, both of which are not wiring
.subckt altank_core tankp tankn vtune vss
X0 tankp sw0a cap_cmim l=14.14u w=14.14u
X1 vtune tankp vtune vss sg13_lv_nmos l=0.35u w=2u m=96
C0 tankp vss 60.0f
C1 vss tankn 5.95e-14
C2 tankn tankp 9.2732e-15
C3 tankp vtune 10.5fF
C4 vtune tankn 0.0105p
C5 tankp sw0a 1.8f
C6 tankn sw0b 1.7f
C7 tankn vss 0.5f
C8 vtune vss 3f
Rfloat0 net1 0 1e15
.ends
.subckt other tankp tankn vss
C0 tankp vss 1p
.ends
