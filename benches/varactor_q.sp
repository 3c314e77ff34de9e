Varactor half alone: capacitance and Q at 2.44 GHz against vtune, in both of the kit's MOS cards
* the landed half (85 fingers of 2/0.5 um) and the present one (96 of
* 2/0.35 um), gate on vdd as in the tank, source and drain on vtune
vdd vdd 0 {vdd}
vt vt 0 0.2

* quasi-static card, one instance with ng fingers
xqs50 vt gqs50 vt 0 sg13_lv_nmos w=170u l=0.5u ng=85 rfmode=0
vqs50 vdd gqs50 dc 0 ac 1
xqs35 vt gqs35 vt 0 sg13_lv_nmos w=192u l=0.35u ng=96 rfmode=0
vqs35 vdd gqs35 dc 0 ac 1

* rf card, one-finger instances
xrf50 vt grf50 vt 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=85 rfmode=1
vrf50 vdd grf50 dc 0 ac 1
xrf35 vt grf35 vt 0 sg13_lv_nmos w=2u l=0.35u ng=1 m=96 rfmode=1
vrf35 vdd grf35 dc 0 ac 1

* rf card, one instance with ng fingers, whose gate-resistance offset is not divided
xng50 vt gng50 vt 0 sg13_lv_nmos w=170u l=0.5u ng=85 rfmode=1
vng50 vdd gng50 dc 0 ac 1

.control
echo "# vtune  C_ff and Q at 2.44 GHz: qs 0.5 um, qs 0.35 um, rf 0.5 um, rf 0.35 um, rf ng=85 0.5 um (Q only)"
foreach level 0.2 0.3 0.4 0.5 0.6 0.65 0.7 0.75 0.8 0.85 0.9 1.0
  alter vt dc = $level
  ac lin 1 2.44g 2.44g
  let w = 2*pi*2.44e9
  let c1 = imag(-i(vqs50))/w*1e15
  let q1 = imag(-i(vqs50))/real(-i(vqs50))
  let c2 = imag(-i(vqs35))/w*1e15
  let q2 = imag(-i(vqs35))/real(-i(vqs35))
  let c3 = imag(-i(vrf50))/w*1e15
  let q3 = imag(-i(vrf50))/real(-i(vrf50))
  let c4 = imag(-i(vrf35))/w*1e15
  let q4 = imag(-i(vrf35))/real(-i(vrf35))
  let q5 = imag(-i(vng50))/real(-i(vng50))
  echo "# $level $&c1 $&q1 $&c2 $&q2 $&c3 $&q3 $&c4 $&q4 $&q5"
  destroy all
end
.endc
.end
