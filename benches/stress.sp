Altank device stress: peak terminal voltages of the varactor, pair and an off bank switch from enable
.include $ROOT/spice/altank.spice
.include $ROOT/spice/altank_core.spice
.include $ROOT/benches/reference.spice
.include $ROOT/benches/divider_load.spice
.include $ROOT/benches/package.spice

* codes 0 and 3, each at vtune 0.2 and 1.0 V, and the post script keeps
* the largest peak of each figure, because the worst point moves: at the
* fast corners code 0 at 0.2 V was worst for the varactor and the off
* switch's gate, code 0 at 1.0 V for the pair and the switch's drain to
* source, and at tt the tank against vss peaked in code 3 at 1.0 V
.param code=0 tune=0.2 high=0 kick=0.5u

vdd vdd 0 {vdd}
* enable at 1 ns, so the peaks include the fast charge and the envelope's
* overshoot on the way to settled oscillation; high=1 holds en high from the
* start for the settled run
ven en_src 0 pwl(0 {high*vdd} 1n {high*vdd} 1.1n {vdd})
ren en_src en 1k
vb1 b1_src 0 {vdd*(code>1.5)}
rb1 b1_src b1 1k
vb0 b0_src 0 {vdd*(code-2*(code>1.5)>0.5)}
rb0 b0_src b0 1k
vtune tune_src 0 {tune}
rtune tune_src vtune 10k

xref en iref vdd 0 altank_reference
xpackage vdd vdd_pin altank_package
xdut vdd_pin 0 en iref vtune b1 b0 outp outn altank
xload outp outn vdd 0 altank_divider_load

.ic v(xdut.tankp)={vdd+kick} v(xdut.tankn)={vdd-kick}
.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames

* inner nets of the extracted core, which is flat (xpair.tail becomes
* xpair_tail); with --schematic they are xdut.xblocks.xcore.xpair.tail and so on
set tail = xdut.xblocks.xcore.xpair_tail
set switch_a = xdut.xblocks.xcore.xbank_sw0a
set switch_b = xdut.xblocks.xcore.xbank_sw0b
set switch_gate = xdut.xblocks.xcore.xbank_gate0

save v(xdut.tankp) v(xdut.tankn) v(vtune) v($tail) v($switch_a) v($switch_b) v($switch_gate) v(xdut.xblocks.vbt)

foreach code 0 3
  foreach tune 0.2 1.0
    alterparam code = $code
    alterparam tune = $tune
    reset
    tran 5p 100n
    let tankp = v(xdut.tankp)
    let tankn = v(xdut.tankn)
    let tune = v(vtune)
    let tail = v($tail)
    let switch_a = v($switch_a)
    let switch_b = v($switch_b)
    let switch_gate = v($switch_gate)
    let vbt = v(xdut.xblocks.vbt)
    wrdata stress_code{$code}_tune{$tune}.dat tankp tankn tune tail switch_a switch_b switch_gate vbt

    * settled oscillation: the bias at its operating point from the start,
    * and a 30 mV offset that rings the tank up within a few cycles, because
    * behind the tail filter the run from enable may still be settling
    alterparam high = 1
    alterparam kick = 0.03
    reset
    tran 1p 60n 0 5p
    let tankp = v(xdut.tankp)
    let tankn = v(xdut.tankn)
    let tune = v(vtune)
    let tail = v($tail)
    let switch_a = v($switch_a)
    let switch_b = v($switch_b)
    let switch_gate = v($switch_gate)
    let vbt = v(xdut.xblocks.vbt)
    wrdata stress_code{$code}_tune{$tune}_settled.dat tankp tankn tune tail switch_a switch_b switch_gate vbt
    alterparam high = 0
    alterparam kick = 0.5u
  end
end
.endc
.end
