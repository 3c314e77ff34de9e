Altank enable-toggle bench: power-down of 5, 20 and 50 ns in settled oscillation, code 3 at vtune 0.2 V
.include $ROOT/spice/altank.spice
.include $ROOT/spice/altank_core.spice
.include $ROOT/benches/reference.spice
.include $ROOT/benches/divider_load.spice
.include $ROOT/benches/package.spice

* en is high from the start, falls at tdown and rises again toff_ns later
* (both counted at the middle of their 100 ps edges)
.param tdown=1u toff_ns=5
vdd vdd 0 {vdd}
ven en_src 0 pwl(0 {vdd} {tdown} {vdd} {tdown+0.1n} 0 {tdown+toff_ns*1n} 0 {tdown+toff_ns*1n+0.1n} {vdd})
ren en_src en 1k
* code 3 at vtune 0.2 V grows slowest, as in the start-up bench
rb1 vdd b1 1k
rb0 vdd b0 1k
vtune tune_src 0 0.2
rtune tune_src vtune 10k

xref en iref vdd 0 altank_reference
xpackage vdd vdd_pin altank_package
xdut vdd_pin 0 en iref vtune b1 b0 outp outn altank
xload outp outn vdd 0 altank_divider_load

* The bias starts from its operating point with en high, and the 30 mV
* offset rings the tank up to about its settled swing within a few cycles,
* so the oscillation is settled well inside 30 ns without a start-up.
.ic v(xdut.tankp)={vdd+0.03} v(xdut.tankn)={vdd-0.03}
.options method=gear reltol=1e-4
.save v(xdut.tankp) v(xdut.tankn) v(xdut.xblocks.vbt) v(en)

.control
set wr_singlescale
set wr_vecnames

* Settled reference, en never falls. Only the last 55 ns are kept, which
* holds the post script's 50 ns window and lets the stop level below come
* from settled cycles alone.
tran 5p 80n 25n
let vdiff = v(xdut.tankp) - v(xdut.tankn)
wrdata toggle_settled.dat vdiff

* tankp's peak when the differential swing is back at 90% of settled
let level = mean(v(xdut.tankp)) + 0.45 * vecmax(vdiff)
set level = "$&level"

* Each run is cut 50 ns after tankp first passes that level following the
* re-enable edge, which leaves the post script 50 ns to see the swing stay
* above 90%. Without that crossing it runs to 220 ns after the edge, just
* past the 200 ns limit.
alterparam tdown=30n
foreach off 5 20 50
  alterparam toff_ns=$off
  reset
  let reenable = (30 + $off) * 1n
  let finish = reenable + 220n
  set finish = "$&finish"
  stop when time > $&reenable when v(xdut.tankp) > $level
  tran 5p $finish
  let last = time[length(time) - 1]
  if last < ($finish - 1n)
    let mark = last + 50n
    delete all
    stop when time > $&mark
    resume
  end
  delete all
  let vdiff = v(xdut.tankp) - v(xdut.tankn)
  wrdata toggle_off{$off}.dat vdiff v(en) v(xdut.xblocks.vbt)
end
.endc
.end
