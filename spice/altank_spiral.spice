* one half of the centre-tapped tank spiral, lumped in the form of table 1 of
* "Design of 1V, 2.5GHz Voltage Controlled Oscillator" (section 3.1); the
* series loss follows TopMetal2's sheet-resistance temperature coefficient of
* 3800 ppm/K ("SG13G2 Process Specification", section 2.13), from 27 C

.subckt altank_spiral a b sub
l1 a mid 1.5n $ half of the 3.0 nH differential tank
rs mid b 2.14 tc1=3.8e-3 $ q of 10.0 at 2.44 GHz and 27 C; tc1 of TopMetal2
cs1 a sub1 100f $ near the paper's 105 fF, 0.05 pF across the tank
rs1 sub1 sub 60 $ kept below sqrt(l/2cs1) so a self-resonance exists
cs2 b sub2 100f $ near the paper's 107 fF, shorted by the centre tap
rs2 sub2 sub 80 $ the paper's ratio of rs2 to rs1
.ends altank_spiral

* the same spiral at the q of the paper's inductor
.subckt altank_spiral_q53 a b sub
l1 a mid 1.5n $ half of the 3.0 nH differential tank
rs mid b 4.11 tc1=3.8e-3 $ q of 5.3 at 2.44 GHz and 27 C; tc1 of TopMetal2
cs1 a sub1 100f $ near the paper's 105 fF, 0.05 pF across the tank
rs1 sub1 sub 60 $ kept below sqrt(l/2cs1) so a self-resonance exists
cs2 b sub2 100f $ near the paper's 107 fF, shorted by the centre tap
rs2 sub2 sub 80 $ the paper's ratio of rs2 to rs1
.ends altank_spiral_q53
