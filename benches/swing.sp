Altank swing bench: settled oscillation in code 3 at the varactor's loss peak
.include $ROOT/spice/altank.spice
.include $ROOT/spice/altank_core.spice
.include $ROOT/benches/reference.spice
.include $ROOT/benches/divider_load.spice
.include $ROOT/benches/package.spice

vdd vdd 0 {vdd}
* en is high from the start, so the bias starts at its DC values and no slow
* residual of an enable reaches the final window
ven en_src 0 {vdd}
ren en_src en 1k
* The swing is smallest where the varactor's loss peaks, with its channel
* weakly inverted about 0.45 V below its gate at vdd: of runs from 0.2 to
* 0.85 V in code 3 the swing was lowest at 0.65 V at slow_hot and at 0.75 V
* at tt. The varactor's charge at 2 f0, and so the supply ripple, is largest
* there too.
rb1 vdd b1 1k
rb0 vdd b0 1k
vtune tune_src 0 {vdd-0.45}
rtune tune_src vtune 10k

xref en iref vdd 0 altank_reference
xpackage vdd vdd_pin altank_package
xdut vdd_pin 0 en iref vtune b1 b0 outp outn altank
xload outp outn vdd 0 altank_divider_load

* the 30 mV seed rings the tank up to about its settled swing in a few cycles
.ic v(xdut.tankp)={vdd+0.03} v(xdut.tankn)={vdd-0.03}
.options method=gear reltol=1e-4
.save v(xdut.tankp) v(xdut.tankn) v(xdut.xblocks.vbt) v(vdd_pin)

.control
set wr_singlescale
set wr_vecnames
tran 5p 80n
let vdiff = v(xdut.tankp) - v(xdut.tankn)
wrdata swing_settled.dat vdiff v(xdut.xblocks.vbt) v(vdd_pin)
.endc
.end
