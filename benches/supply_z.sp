Altank supply impedance: package, decoupling and the running circuit seen from the vdd pin
.include $ROOT/spice/altank.spice
.include $ROOT/spice/altank_core.spice
.include $ROOT/benches/reference.spice
.include $ROOT/benches/divider_load.spice
.include $ROOT/benches/package.spice

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
rb1 vdd b1 1k
rb0 vdd b0 1k
vtune tune_src 0 0.2
rtune tune_src vtune 10k

xref en iref vdd 0 altank_reference
xpackage vdd vdd_pin altank_package
xdut vdd_pin 0 en iref vtune b1 b0 outp outn altank
xload outp outn vdd 0 altank_divider_load
iprobe 0 vdd_pin dc 0 ac 1

.control
ac dec 400 100meg 10g
let z = mag(v(vdd_pin))
let x = imag(v(vdd_pin))
meas ac f_res when x=0 fall=1
meas ac z_res find z at=f_res
meas ac z_f0 find z at=2.4418g
meas ac z_2f0 find z at=4.8836g
let f_res_ghz = f_res / 1e9
echo "f_res_ghz = $&f_res_ghz"
echo "z_res_ohm = $&z_res"
echo "z_f0_ohm = $&z_f0"
echo "z_2f0_ohm = $&z_2f0"
.endc
.end
