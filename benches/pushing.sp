Altank pushing bench: each code at vtune 0.6 V with the supply 50 mV below and above the corner's
.include $ROOT/spice/altank.spice
.include $ROOT/spice/altank_core.spice
.include $ROOT/benches/reference.spice
.include $ROOT/benches/divider_load.spice
.include $ROOT/benches/package.spice

.param code=0 step=-0.05

* the board supply moves with the reference and divider load on it; enable
* and the code drivers stay at the corner's vdd
vdd vdd 0 {vdd+step}
ven en_src 0 {vdd}
ren en_src en 1k
vb1 b1_src 0 {vdd*(code>1.5)}
rb1 b1_src b1 1k
vb0 b0_src 0 {vdd*(code-2*(code>1.5)>0.5)}
rb0 b0_src b0 1k
vtune tune_src 0 0.6
rtune tune_src vtune 10k

xref en iref vdd 0 altank_reference
xpackage vdd vdd_pin altank_package
xdut vdd_pin 0 en iref vtune b1 b0 outp outn altank
xload outp outn vdd 0 altank_divider_load

.ic v(xdut.tankp)={vdd+step+0.5u} v(xdut.tankn)={vdd+step-0.5u}
.options method=gear reltol=1e-4
.save v(xdut.tankp) v(xdut.tankn) v(vdd)

.control
set wr_singlescale
set wr_vecnames
set steps = ( -0.05 0.05 )
set sides = ( low high )
foreach c 0 1 2 3
  foreach index 1 2
    alterparam code = $c
    alterparam step = $steps[$index]
    reset
    tran 4p 54n
    let vdiff = v(xdut.tankp) - v(xdut.tankn)
    wrdata pushing_code{$c}_$sides[$index] vdiff v(vdd)
  end
end
.endc
.end
