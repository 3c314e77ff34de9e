Altank start-up bench on the Q 5.3 spirals: enable from power-down in code 3 at vtune 0.2 V
.include $ROOT/spice/altank.spice
.include $ROOT/spice/altank_core.spice
.include $ROOT/benches/reference.spice
.include $ROOT/benches/divider_load.spice
.include $ROOT/benches/package.spice

* t90 is counted against a second, settled run. It starts with en high, so
* its operating point holds the bias at its DC values, and a 30 mV seed
* settles its swing within 30 ns. The enable run's own last 50 ns can still
* hold a slow residual of the bias.
.param on_from_start=0 seed=0.5u
vdd vdd 0 {vdd}
* enable edge of 100 ps at 1 ns through a driver resistance
ven en_src 0 pwl(0 {on_from_start*vdd} 1n {on_from_start*vdd} 1.1n {vdd})
ren en_src en 1k
* code 3 (most capacitance, lowest tank resistance) at vtune 0.2 V is the
* worst case by construction for growth and swing
rb1 vdd b1 1k
rb0 vdd b0 1k
vtune tune_src 0 0.2
rtune tune_src vtune 10k

xref en iref vdd 0 altank_reference
xpackage vdd vdd_pin altank_package
xdut vdd_pin 0 en iref vtune b1 b0 outp outn altank_q53
xload outp outn vdd 0 altank_divider_load

.ic v(xdut.tankp)={vdd+seed} v(xdut.tankn)={vdd-seed}
.options method=gear reltol=1e-4
.save v(xdut.tankp) v(xdut.tankn) v(xdut.xblocks.vbt) i(vdd) v(vdd) v(vdd_pin)

.control
set wr_singlescale
set wr_vecnames
tran 5p 160n
let vdiff = v(xdut.tankp) - v(xdut.tankn)
let idd = -i(vdd)
wrdata startup_q53.dat vdiff v(xdut.xblocks.vbt) idd v(vdd) v(vdd_pin)

* settled run
alterparam on_from_start=1
alterparam seed=30m
reset
tran 5p 80n
let vdiff = v(xdut.tankp) - v(xdut.tankn)
wrdata startup_q53_settled.dat vdiff v(xdut.xblocks.vbt) v(vdd_pin)
.endc
.end
