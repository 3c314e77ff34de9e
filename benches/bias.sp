altank_bias enable and power-down bench

.include $ROOT/benches/reference.spice
.param edge=20n
.options method=gear reltol=1e-4

* supplies
Vdd vdd 0 {vdd}
Vdrive drive 0 {vdd}

* enable
Vstep step 0 pwl(0 {vdd} {edge} {vdd} {edge+100p} 0)
Xdriver en step drive 0 sg13g2_inv_1

Xreference en reference vdd 0 altank_reference
Viref reference iref 0
Xbias en iref vbt vdd 0 altank_bias

* tail loads
Vpair pair 0 0.6
Xpair pair vbt pair_foot 0 sg13_lv_nmos w=192u l=1u ng=48
Xpair_foot pair_foot en 0 0 sg13_lv_nmos w=192u l=0.13u ng=48
Vbuffer buffer 0 0.6
Xbuffer buffer vbt buffer_foot 0 sg13_lv_nmos w=72u l=1u ng=18
Xbuffer_foot buffer_foot en 0 0 sg13_lv_nmos w=72u l=0.13u ng=18

* A 20 fC charge step on vbt, long after settling, gives the filter's own time constant.
Ikick 0 vbt pwl(0 0 420n 0 420.1n 2u 430n 2u 430.1n 0)

.control
set num_threads=1

* enable transient
tran 20p 500n
let half = v(vdd)[0] / 2
let itail = -i(vpair)
let ibuffer = -i(vbuffer)
let t_en = -1
meas tran t_en when v(en)=$&half rise=1
meas tran itail_final avg itail from=300n to=400n
meas tran ibuffer_final avg ibuffer from=300n to=400n
meas tran vbt_final avg v(vbt) from=300n to=400n
meas tran iref_final avg i(viref) from=300n to=400n
meas tran ivdd_on avg i(vdd) from=300n to=400n

let window = time lt 400n
let out_tail = (abs(itail - itail_final) gt 0.03 * itail_final) * window
let out_vbt = (abs(v(vbt) - vbt_final) gt 0.01 * vbt_final) * window
let last_tail = vecmax(time * out_tail)
let last_vbt = vecmax(time * out_vbt)

let i40 = 0.4 * itail_final
let t40 = -1
meas tran t40 when itail=$&i40 cross=1

let pulse_on = -1
let pulse_off = -1
meas tran pulse_on when v(xbias.pulse)=$&half rise=1
meas tran pulse_off when v(xbias.pulse)=$&half fall=1
let t_land = pulse_off - 1n
let i_land = -1
meas tran i_land find itail at=$&t_land

* the tail's highest point from enable until the charge kick
meas tran itail_peak max itail from=$&t_en to=400n

meas tran vbt_kick1 find v(vbt) at=435n
meas tran vbt_kick2 find v(vbt) at=455n

* results
if t_en gt 0
  let itail_ma = itail_final * 1e3
  let ibuffer_ma = ibuffer_final * 1e3
  let iref_ua = iref_final * 1e6
  let ienabled_ua = -ivdd_on * 1e6
  echo "itail_ma = $&itail_ma"
  echo "ibuffer_ma = $&ibuffer_ma"
  echo "iref_ua = $&iref_ua"
  echo "ienabled_ua = $&ienabled_ua"
  echo "vbt_final_v = $&vbt_final"
  if last_tail lt 300n
    let settle_tail_ns = (last_tail - t_en) * 1e9
    echo "settle_tail_ns = $&settle_tail_ns"
  else
    echo "tail current not within 3% before 300 ns"
  end
  if last_vbt lt 300n
    let settle_vbt_ns = (last_vbt - t_en) * 1e9
    echo "settle_vbt_ns = $&settle_vbt_ns"
  else
    echo "vbt not within 1% before 300 ns"
  end
  if t40 gt t_en
    let t40_ns = (t40 - t_en) * 1e9
    echo "t40_ns = $&t40_ns"
  end
  if pulse_off gt pulse_on
    let oneshot_ns = (pulse_off - pulse_on) * 1e9
    echo "oneshot_ns = $&oneshot_ns"
    if i_land gt 0
      let land_pct = (i_land / itail_final - 1) * 100
      echo "land_pct = $&land_pct"
    end
    let tail_peak_pct = (itail_peak / itail_final - 1) * 100
    echo "tail_peak_pct = $&tail_peak_pct"
  end
  let rise1 = vbt_kick1 - vbt_final
  let rise2 = vbt_kick2 - vbt_final
  if rise2 gt 1e-5
    let tau_ns = 20 / ln(rise1 / rise2)
    echo "tau_ns = $&tau_ns"
  end
else
  echo "en never rose"
end

* power-down, en low throughout
alterparam edge=1
reset
tran 100p 300n
meas tran ivdd_pd avg i(vdd) from=100n to=300n
meas tran itail_pd avg i(vpair) from=100n to=300n
meas tran ibuffer_pd avg i(vbuffer) from=100n to=300n
let ipd_ua = -ivdd_pd * 1e6
let itail_pd_ua = -itail_pd * 1e6
let ibuffer_pd_ua = -ibuffer_pd * 1e6
echo "ipd_ua = $&ipd_ua"
echo "itail_pd_ua = $&itail_pd_ua"
echo "ibuffer_pd_ua = $&ibuffer_pd_ua"
.endc

.end
