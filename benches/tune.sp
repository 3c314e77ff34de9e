Altank tune bench: one transient for each code at each end of the tuning range
.include $ROOT/spice/altank.spice
.include $ROOT/spice/altank_core.spice
.include $ROOT/benches/reference.spice
.include $ROOT/benches/divider_load.spice
.include $ROOT/benches/package.spice

.param code=0 level=0.2

vdd vdd 0 {vdd}
* static inputs through a source resistance; bias on from the start
ven en_src 0 {vdd}
ren en_src en 1k
vb1 b1_src 0 {vdd*(code>1.5)}
rb1 b1_src b1 1k
vb0 b0_src 0 {vdd*(code-2*(code>1.5)>0.5)}
rb0 b0_src b0 1k

* loop-filter impedance; vtune starts settled at its level, because the
* decoupling behind 10 kohm settles with a time constant near 220 ns
vtune tune_src 0 {level}
rtune tune_src vtune 10k

xref en iref vdd 0 altank_reference
xpackage vdd vdd_pin altank_package
xdut vdd_pin 0 en iref vtune b1 b0 outp outn altank
xload outp outn vdd 0 altank_divider_load

* The 30 mV offset rings the tank up to about its settled swing within a few
* cycles, so no growth from noise is paid; frequencies read over 14 to 36 ns
* matched those of 54 ns runs from 1 uV to five digits at tt and slow_hot.
.ic v(xdut.tankp)={vdd+0.03} v(xdut.tankn)={vdd-0.03}
.options method=gear reltol=1e-4
.save v(xdut.tankp) v(xdut.tankn) v(vtune)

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
    let vdiff = v(xdut.tankp) - v(xdut.tankn)
    wrdata tune_code{$c}_$ends[$index] vdiff v(vtune)
  end
end
.endc
.end
