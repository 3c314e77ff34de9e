Altank bank Q: on-state Q of each bit at its highest frequency
* three copies of the bank at codes 0, 1 and 2; a bit's on-state admittance
* is its code's admittance less the off units, which are equal units
.include $ROOT/build/xschem/altank_bank.spice
vdd vdd 0 {vdd}
vhigh high_src 0 {vdd}
rhigh high_src high 1k
rlow 0 low 1k
* enabled, so the off switches' nodes sit at voff
xbank0 p0 n0 low low vdd 0 high altank_bank
xbank1 p1 n1 low high vdd 0 high altank_bank
xbank2 p2 n2 high low vdd 0 high altank_bank
* the tank's common mode is vdd, fed through chokes
lp0 vdd p0 1
ln0 vdd n0 1
lp1 vdd p1 1
ln1 vdd n1 1
lp2 vdd p2 1
ln2 vdd n2 1
i0 n0 p0 dc 0 ac 1
i1 n1 p1 dc 0 ac 1
i2 n2 p2 dc 0 ac 1

.control
* bit 0 works up to the top of code 1, bit 1 up to the top of code 2;
* 2.87 and 2.72 GHz lie above both tops of the extracted core at every
* corner and crossing
ac lin 21 2.7g 2.9g
let yoff = 1/(v(p0) - v(n0))
let ybit0 = 1/(v(p1) - v(n1)) - yoff * 2 / 3
let ybit1 = 1/(v(p2) - v(n2)) - yoff / 3
let q0 = imag(ybit0) / real(ybit0)
let q1 = imag(ybit1) / real(ybit1)
let con0 = imag(ybit0) / (2 * pi * frequency) * 1e15
let coff0 = imag(yoff / 3) / (2 * pi * frequency) * 1e15
let off_share = 100 * coff0 / (con0 - coff0)
meas ac q_bit0 find q0 at=2.87g
meas ac q_bit1 find q1 at=2.72g
meas ac c_bit0_on_ff find con0 at=2.87g
meas ac c_bit0_off_ff find coff0 at=2.87g
* a unit's off capacitance over its step, which the bank's plan holds under a quarter
meas ac off_share_pct find off_share at=2.87g
.endc
.end
