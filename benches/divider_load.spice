* radio divider input as a bench load: the clock pair of a cml latch

.subckt altank_divider_load inp inn vdd vss
xclkp latchn inp tail vss sg13_lv_nmos w=4u l=0.13u ng=1 $ clock pair size given for the radio divider
xclkn latchp inn tail vss sg13_lv_nmos w=4u l=0.13u ng=1 $ clock pair size given for the radio divider
xloadp vdd latchp vss rppd w=1u l=3.6u b=0 $ about 1 kohm, 0.3 v swing at the latch
xloadn vdd latchn vss rppd w=1u l=3.6u b=0 $ about 1 kohm, 0.3 v swing at the latch

* tail mirror fed from vdd through a resistor
xtail tail bias vss vss sg13_lv_nmos w=24u l=1u ng=6 $ six diode units, about 0.3 ma
xdiode bias bias vss vss sg13_lv_nmos w=4u l=1u ng=1 $ one mirror unit
xref vdd bias vss rppd w=1u l=52u b=0 $ about 13.6 kohm, 50 ua into the diode at 1.2 v

xwires inp inn vss altank_divider_wires
.ends altank_divider_load

* route from the buffer outputs to the divider
.subckt altank_divider_wires inp inn vss
cwp inp vss 30f
cwn inn vss 30f
.ends altank_divider_wires
