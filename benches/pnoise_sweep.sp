Altank phase-noise bench, AC sweep: resonance and tank conductance over vtune at every code
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/reference.spice
.include $ROOT/benches/divider_load.spice
.include $ROOT/build/xschem/altank_buffer.spice
.include pnoise_copy.spice

.param code=0 level=0.2

.include $ROOT/benches/core_fixture.spice
.include $ROOT/benches/pnoise_tank.spice

* the spiral pair alone, for L_diff
xspiralp2 lp vdd 0 altank_spiral
xspiraln2 ln vdd 0 altank_spiral
ispiral ln lp dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
set levels = ( $LEVELS )

ac lin 1 100meg 100meg
let zspiral = v(lp) - v(ln)
print zspiral > pnoise_spiral.txt

foreach c 0 1 2 3
  foreach n $STEPS
    alterparam code = $c
    alterparam level = $levels[$n]
    reset
    ac lin $POINTS $FSTART $FSTOP
    let ytank = 1/(v(tankp) - v(tankn))
    let y21 = i(vdap) + i(vdan)
    let y12 = i(vgbp) + i(vgbn)
    let ytank_re = real(ytank)
    let ytank_im = imag(ytank)
    let y21_re = real(y21)
    let y21_im = imag(y21)
    let y12_re = real(y12)
    let y12_im = imag(y12)
    wrdata pnoise_sweep_{$c}_{$n} ytank_re ytank_im y21_re y21_im y12_re y12_im
  end
end
.endc
.end
