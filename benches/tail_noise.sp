Altank tail-noise bench: noise of the pair's tail current with the bias and reference as built
.include $ROOT/spice/altank_core.spice
.include $ROOT/benches/reference.spice
.include $ROOT/benches/divider_load.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
vtune vtune 0 0.6 ac 1
vb1 b1 0 {vdd}
vb0 b0 0 {vdd}

xref en iref vdd 0 altank_reference
xbias en iref vbt vdd 0 altank_bias
xbuffer tank tank outp outn vbt en vdd 0 altank_buffer
xload outp outn vdd 0 altank_divider_load

* both tank nets on vdd through one ammeter, which then carries the whole
* tail current; the pair's own noise circulates between its halves
vsense vdd tank dc 0
xcore tank tank vbt en vtune b1 b0 vdd 0 altank_core
htail tail_current 0 vsense 1

.options klu=0
.control
set wr_singlescale
set wr_vecnames
op
let itail_ma = i(vsense) * 1e3
echo "itail_dc_ma = $&itail_ma"

* spectrum for the datasheet
noise v(tail_current) vtune dec 10 1k 1g
setplot noise1
wrdata tail_noise_spectrum.dat onoise_spectrum

* every source's share at 1 mhz
noise v(tail_current) vtune lin 1 1meg 1meg 1
setplot noise3
print all
.endc
.end
