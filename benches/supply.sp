Altank supply bench: running and power-down current of the circuit and its reference
.include $ROOT/spice/altank.spice
.include $ROOT/spice/altank_core.spice
.include $ROOT/benches/reference.spice
.include $ROOT/benches/divider_load.spice
.include $ROOT/benches/package.spice

.param enable=1

* vdd feeds Altank and the reference alone; the divider and the code
* drivers have their own supplies, so only their pin currents count
vdd vdd 0 {vdd}
vdiv vdd_div 0 {vdd}
ven en_src 0 {vdd*enable}
ren en_src en 1k
vcode code_src 0 {vdd}
rb1 code_src b1 1k
rb0 code_src b0 1k
vtune tune_src 0 0.2
rtune tune_src vtune 10k

xref en iref vdd 0 altank_reference
xpackage vdd vdd_pin altank_package
xdut vdd_pin 0 en iref vtune b1 b0 outp outn altank
xload outp outn vdd_div 0 altank_divider_load

.ic v(xdut.tankp)={vdd+0.5u} v(xdut.tankn)={vdd-0.5u}
.options method=gear reltol=1e-4
.save i(vdd)

.control
tran 10p 150n
meas tran idd_avg avg i(vdd) from=100n to=150n
let idd_ma = -idd_avg * 1e3
echo "idd_ma = $&idd_ma"
alterparam enable = 0
reset
tran 100p 300n
meas tran ipd_avg avg i(vdd) from=150n to=300n
let ipd_ua = -ipd_avg * 1e6
echo "ipd_ua = $&ipd_ua"
.endc
.end
