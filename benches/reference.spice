.subckt altank_reference en iref vdd vss
Xdiode gate gate vdd vdd sg13_lv_pmos w=10u l=1u ng=1 $ long channel, about 0.7 v of gate at 50 ua
Xout iref gate vdd vdd sg13_lv_pmos w=10u l=1u ng=1 $ equal to the diode for a 1:1 copy
Xoff gate en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ small, only holds the gate at vdd

* The input current is a smooth function of en rather than an rppd from the diode to vss,
* because such a resistor moves iref by about -30% to +40% over the corners.
Bsink gate vss I = 25u * (1 + tanh(40 * (v(en, vss) - 0.5 * v(vdd, vss))))
.ends
