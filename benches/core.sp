Altank core bench: the core alone on the spiral pair, its tail biased from a kit diode
.include $ROOT/benches/reference.spice
.include $ROOT/benches/divider_load.spice
.include $ROOT/build/xschem/altank_buffer.spice

.param code=0 level=0.2

.include $ROOT/benches/core_fixture.spice

xdut tankp tankn iref en vtune b1 b0 vdd 0 altank_core
xspiralp tankp vdd 0 altank_spiral
xspiraln tankn vdd 0 altank_spiral

* next stage: the buffer into the divider input
xbuffer tankp tankn outp outn iref en vdd 0 altank_buffer
xload outp outn vdd 0 altank_divider_load

* the 30 mV offset rings the tank up to about its settled swing within a few
* cycles, as in the tune bench, whose post script reads 14 to 36 ns
.ic v(tankp)={vdd+0.03} v(tankn)={vdd-0.03}
.options method=gear reltol=1e-4
.save v(tankp) v(tankn) v(vtune)

.control
set wr_singlescale
set wr_vecnames
set levels = ( 0.2 1.0 )
set ends = ( low high )
foreach c 0 1 2 3
  foreach index 1 2
    alterparam code = $c
    alterparam level = $levels[$index]
    reset
    * a 1 ps print step keeps the first step small after the offset's release,
    * with 4 ps still the largest; a 4 ps start stopped with timestep too small
    * in one mismatch sample (CI run of commit 5e1ad11)
    tran 1p 36n 0 4p
    let vdiff = v(tankp) - v(tankn)
    wrdata tune_code{$c}_$ends[$index] vdiff v(vtune)
  end
end
.endc
.end
