Altank whole-circuit bench: enable from power-down, buffer into the divider input
.include $ROOT/spice/altank.spice
.include $ROOT/spice/altank_core.spice
.include $ROOT/benches/reference.spice
.include $ROOT/benches/divider_load.spice
.include $ROOT/benches/package.spice

* code 3 at the varactor's loss peak (vtune 0.45 V below vdd) has the
* smallest tank swing (start-up bench runs from 0.2 to 0.85 V), code 0 at
* 1.0 V the highest frequency, where the buffer's output pole takes the most
.param code=3 tune={vdd-0.45}

vdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})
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

.ic v(xdut.tankp)={vdd+0.5u} v(xdut.tankn)={vdd-0.5u}
.options method=gear reltol=1e-4
.save v(outp) v(outn)

.control
set wr_singlescale
set wr_vecnames
tran 5p 130n
let vout = v(outp) - v(outn)
wrdata top_low.dat vout
alterparam code = 0
alterparam tune = 1.0
reset
tran 5p 130n
let vout = v(outp) - v(outn)
wrdata top_high.dat vout
.endc
.end
