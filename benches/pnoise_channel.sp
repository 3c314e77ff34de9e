Altank phase-noise bench, channel runs: frequency and tail current of the core at one code against tune level, reference current and supply
.include $SIGNOFF_HEADER
.include pnoise_probed.spice
.include $ROOT/benches/reference.spice
.include $ROOT/benches/divider_load.spice
.include $ROOT/build/xschem/altank_buffer.spice

.param code=$CODE level=0.2 refstep=0

.include $ROOT/benches/core_fixture.spice

xdut tankp tankn iref en vtune b1 b0 vdd 0 altank_core
xspiralp tankp vdd 0 altank_spiral
xspiraln tankn vdd 0 altank_spiral
xbuffer tankp tankn outp outn iref en vdd 0 altank_buffer
xload outp outn vdd 0 altank_divider_load

* extra reference current into the mirror's diode, which scales the tail
istep vdd iref dc {refstep}

* the same start as the estimate's transients: about 0.6 V of swing within a
* few cycles, with no growth from noise
.ic v(tankp)={vdd+0.03} v(tankn)={vdd-0.03}

* the bank divider's inner nodes gave a singular matrix in the operating point at
* fast_cold (CI run of commit 5e1ad11); 1 Tohm from every node to ground clears it
* and moved the frequencies by under 1 ppm
.options method=gear reltol=1e-4 rshunt=1e12
.save v(tankp) v(tankn) v(vdd) i(v.xdut.vprobe_tankp) i(v.xdut.vprobe_tankn)

* Every run sets the supply source with alter after the reset, so the runs at
* the corner's supply and the one above it share the same deck and options.
* Enable and the code drivers stay at the corner's vdd, as in the pushing bench.
.control
set wr_singlescale
set wr_vecnames
set levels = ( $LEVELS )
set refsteps = ( $REFSTEPS )
set supplies = ( $SUPPLIES )
foreach n $CASES
  alterparam level = $levels[$n]
  alterparam refstep = $refsteps[$n]
  reset
  alter vdd = $supplies[$n]
  tran 4p $STOP
  let vdiff = v(tankp) - v(tankn)
  let itail = i(v.xdut.vprobe_tankp) + i(v.xdut.vprobe_tankn)
  let vsupply = v(vdd)
  wrdata $PREFIX_{$n} vdiff itail vsupply
end
.endc
.end
