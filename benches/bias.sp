altank_bias enable and power-down bench

.include $ROOT/benches/reference.spice
.param edge=20n low=1
.options method=gear reltol=1e-4

* supplies
Vdd vdd 0 {vdd}
Vdrive drive 0 {vdd}

* enable, through a logic driver; low=0 holds en high from the start
Vstep step 0 pwl(0 {low*vdd} {edge} {low*vdd} {edge+100p} 0)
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

.control
set num_threads=1

* settled values: the operating point with en high, where the filter carries no current
alterparam low=0
reset
op
let itail_final = -i(vpair)
let ibuffer_final = -i(vbuffer)
let vbt_final = v(vbt)
let iref_final = i(viref)
let ienabled = -i(vdd)
let rtail_drop = v(xbias.vdiode) - v(vbt)
let itail_ma = itail_final * 1e3
let ibuffer_ma = ibuffer_final * 1e3
let iref_ua = iref_final * 1e6
let ienabled_ua = ienabled * 1e6
let rtail_drop_mv = rtail_drop * 1e3
echo "itail_ma = $&itail_ma"
echo "ibuffer_ma = $&ibuffer_ma"
echo "iref_ua = $&iref_ua"
echo "ienabled_ua = $&ienabled_ua"
echo "vbt_final_v = $&vbt_final"
echo "rtail_drop_mv = $&rtail_drop_mv"
* vectors stay with their plot, so the settled values travel as variables
set itail_op = $&itail_final
set vbt_op = $&vbt_final

* enable transient
alterparam low=1
reset
tran 20p 400n
let itail_final = $itail_op
let vbt_final = $vbt_op
let half = v(vdd)[0] / 2
let itail = -i(vpair)
let t_en = -1
meas tran t_en when v(en)=$&half rise=1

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
meas tran itail_peak max itail from=$&t_en to=400n

if t_en gt 0
  if last_tail lt 380n
    let settle_tail_ns = (last_tail - t_en) * 1e9
    echo "settle_tail_ns = $&settle_tail_ns"
  else
    echo "tail current not within 3% of its operating point before 380 ns"
  end
  if last_vbt lt 380n
    let settle_vbt_ns = (last_vbt - t_en) * 1e9
    echo "settle_vbt_ns = $&settle_vbt_ns"
  else
    echo "vbt not within 1% of its operating point before 380 ns"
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
else
  echo "en never rose"
end

* the slow residual behind the filter, and the tail with the bypass closed
reset
tran 2n 11.1u
let itail_final = $itail_op
let half = v(vdd)[0] / 2
let itail = -i(vpair)
let t_en = -1
let bypass_on = -1
let bypass_off = -1
meas tran t_en when v(en)=$&half rise=1
meas tran bypass_on when v(xbias.bypass)=$&half rise=last
meas tran bypass_off when v(xbias.bypass)=$&half fall=last
if t_en gt 0
  if bypass_off gt bypass_on
    let bypass_ns = (bypass_off - bypass_on) * 1e9
    echo "bypass_ns = $&bypass_ns"
    let t_closed = bypass_off - 20n
    meas tran i_closed find itail at=$&t_closed
    let leak_pct = (itail_final / i_closed - 1) * 100
    echo "leak_pct = $&leak_pct"
  end
  let t_1us = t_en + 1u
  let t_10us = t_en + 10u
  meas tran i_1us find itail at=$&t_1us
  meas tran i_10us find itail at=$&t_10us
  let tail_1us_pct = (i_1us / itail_final - 1) * 100
  let tail_10us_pct = (i_10us / itail_final - 1) * 100
  echo "tail_1us_pct = $&tail_1us_pct"
  echo "tail_10us_pct = $&tail_10us_pct"
end

* power-down, en low throughout
alterparam edge=1
reset
tran 100p 300n
meas tran ivdd_pd avg i(vdd) from=100n to=300n
meas tran itail_pd avg i(vpair) from=100n to=300n
meas tran ibuffer_pd avg i(vbuffer) from=100n to=300n
meas tran vbt_pd max v(vbt) from=100n to=300n
let ipd_ua = -ivdd_pd * 1e6
let itail_pd_ua = -itail_pd * 1e6
let ibuffer_pd_ua = -ibuffer_pd * 1e6
let vbt_pd_mv = vbt_pd * 1e3
echo "ipd_ua = $&ipd_ua"
echo "itail_pd_ua = $&itail_pd_ua"
echo "ibuffer_pd_ua = $&ibuffer_pd_ua"
echo "vbt_pd_mv = $&vbt_pd_mv"
.endc

.end
