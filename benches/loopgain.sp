Altank loop gain: AC conductances of the pair and of everything else on the tank
.include $ROOT/spice/altank.spice
.include $ROOT/spice/altank_core.spice
.include $ROOT/benches/reference.spice
.include $ROOT/benches/divider_load.spice
.include $ROOT/benches/package.spice
.include $ROOT/build/xschem/altank_pair.spice

* code 3 has the most capacitance and the lowest tank resistance; the
* varactor's loss peaks inside the tuning range, so every tune level counts
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
rb1 vdd b1 1k
rb0 vdd b0 1k
vtune tune_src 0 0.2
rtune tune_src vtune 10k

* the whole tank, built as in altank so that its nets can be driven
xref en iref vdd 0 altank_reference
xpackage vdd vdd_pin altank_package
xblocks tankp tankn vdd_pin 0 en iref vtune b1 b0 outp outn altank_blocks
xspiralp tankp vdd_pin 0 altank_spiral
xspiraln tankn vdd_pin 0 altank_spiral
xload outp outn vdd 0 altank_divider_load
itank tankn tankp dc 0 ac 1

* the pair alone, on its own copy of the bias, fed through chokes; its
* schematic stands in for the drawn pair, which cannot be driven apart from
* the extracted core
xref2 en iref2 vdd 0 altank_reference
xbias2 en iref2 vbt2 vdd 0 altank_bias
xpair2 pairp pairn vbt2 en 0 altank_pair
lfeedp vdd pairp 1
lfeedn vdd pairn 1
ipair pairn pairp dc 0 ac 1

.control
set worst = 1e9
foreach level 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00
  alter vtune dc = $level
  ac lin 401 1.5g 3.0g
  let ytotal = 1/(v(tankp) - v(tankn))
  let ypair = 1/(v(pairp) - v(pairn))
  let btotal = imag(ytotal)
  meas ac f_res when btotal=0
  let gpair = -real(ypair)
  let grest = real(ytotal - ypair)
  meas ac g_pair find gpair at=f_res
  meas ac g_rest find grest at=f_res
  let ratio_here = g_pair / g_rest
  let g_rest_ms = g_rest * 1e3
  echo "ratio_tune_$level = $&ratio_here"
  echo "g_rest_ms_tune_$level = $&g_rest_ms"
  if ratio_here < $worst
    set worst = $&ratio_here
    set worst_level = $level
    let f_res_ghz = f_res / 1e9
    let g_pair_ms = g_pair * 1e3
    set worst_f = $&f_res_ghz
    set worst_pair = $&g_pair_ms
    set worst_rest = $&g_rest_ms
  end
  destroy all
end
echo "worst_tune_v = $worst_level"
echo "f_res_ghz = $worst_f"
echo "g_pair_ms = $worst_pair"
echo "g_rest_ms = $worst_rest"
echo "ratio = $worst"
.endc
.end
