Altank phase-noise bench, small signal: tank loss and pair noise at the balanced and the mean operating point
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/reference.spice
.include $ROOT/benches/divider_load.spice
.include $ROOT/build/xschem/altank_buffer.spice
.include pnoise_copy.spice

.param code=0 level=0.2

.include $ROOT/benches/core_fixture.spice
.include $ROOT/benches/pnoise_tank.spice

* Holds for the mean operating point: each net of the pair and tail sits on
* its time average from the transient through 1 H, which is open at f0. At
* hold=0 the series resistor is 1 Tohm and the core finds its own balanced
* point. The resistors are noiseless, so the holds add nothing to .noise.
.include pnoise_hold.spice

* KLU breaks the noise analysis. Sparse 1.3 found a zero pivot on the inner
* nodes of the bank's off-state divider at tt and slow_hot (ten rppd in series,
* CI run of commit 1a55b6a); 1 Tohm from every node to ground clears it and
* moves the admittances and noise by a few parts in a million
.options klu=0 rshunt=1e12

.control
set codes = ( $CODES )
set levels = ( $LEVELS )
set freqs = ( $FREQS )
set tailfreqs = ( $TAILFREQS )
$HOLDLISTS

foreach n $CASES
  foreach hold 0 1
    alterparam code = $codes[$n]
    alterparam level = $levels[$n]
    alterparam hold = $hold
$HOLDVALUES
    reset
    ac lin 1 $freqs[$n] $freqs[$n]
    let ytank = 1/(v(tankp) - v(tankn))
    let y21 = i(vdap) + i(vdan)
    let y11 = -(i(vgap) + i(vgan))
    let y22 = -(i(vdbp) + i(vdbn))
    let y12 = i(vgbp) + i(vgbn)
    print ytank y21 y12 y11 y22 > pnoise_ac_{$n}_{$hold}.txt
    noise v(tankp,tankn) itank lin 1 $freqs[$n] $freqs[$n] 1
    print all > pnoise_noise_{$n}_{$hold}.txt
    noise v(tailnoise) itank lin 1 $tailfreqs[$n] $tailfreqs[$n] 1
    print all > pnoise_tail_{$n}_{$hold}.txt
  end
end
.endc
.end
