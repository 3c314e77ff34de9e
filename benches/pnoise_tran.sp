Altank phase-noise bench, transient: settled swing, frequency, pair current and mean node voltages of the core on the spiral pair
.include $SIGNOFF_HEADER
.include pnoise_probed.spice
.include $ROOT/benches/reference.spice
.include $ROOT/benches/divider_load.spice
.include $ROOT/build/xschem/altank_buffer.spice

.param code=0 level=0.2

.include $ROOT/benches/core_fixture.spice

* pnoise_probed.spice is the given netlist with ammeters between the tank
* nets and the pair's drains and gates
xdut tankp tankn iref en vtune b1 b0 vdd 0 altank_core
xspiralp tankp vdd 0 altank_spiral
xspiraln tankn vdd 0 altank_spiral
xbuffer tankp tankn outp outn iref en vdd 0 altank_buffer
xload outp outn vdd 0 altank_divider_load

* The initial condition puts about 0.6 V of swing on the tank within a few
* cycles: the 30 mV offset drives a DC current through each spiral, which
* rings at release, so the run needs no growth from noise.
.ic v(tankp)={vdd+0.03} v(tankn)={vdd-0.03}

.options method=gear reltol=1e-4
.save $SAVES

.control
set wr_singlescale
set wr_vecnames
set codes = ( $CODES )
set levels = ( $LEVELS )
foreach n $CASES
  alterparam code = $codes[$n]
  alterparam level = $levels[$n]
  reset
  tran 4p $STOP
  let vdiff = v(tankp) - v(tankn)
  let ipair = (i(v.xdut.vprobe_tankn) - i(v.xdut.vprobe_tankp))/2
  let itail = i(v.xdut.vprobe_tankp) + i(v.xdut.vprobe_tankn)
$VECTORS
  wrdata $PREFIX_{$n} vdiff ipair itail $MEANS
end
.endc
.end
