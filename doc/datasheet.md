# Altank datasheet

Altank is a 2.4 GHz LC VCO hard block on IHP SG13G2 for a duty-cycled
low-power radio. It covers 2.400 to 2.4835 GHz with no gap at every corner
from one 1.2 V supply and reaches settled swing within 200 ns of enable. An
NMOS cross-coupled pair drives a centre-tapped tank of two spirals. A 2-bit
binary bank of cap_cmim capacitors picks the band and an inversion-mode NMOS
varactor tunes within it. A mirrored tail with a fast-charge path brings the
swing up quickly after enable, and a CML buffer drives the radio's divider.
A band-select counter in SystemVerilog picks the code for the channel that
the radio asks for.

## Block diagram

```
 vdd ──┬────────────── centre tap ────────────────┐
       │  spiral (1.5 nH, Q 10) x 2                │
 tankp ┴──┬────────┬────────┬───────────┬───── tankn
          │        │        │           │
      varactor   bank     pair        buffer ──► outp/outn ──► divider input
      (vtune)   (b1, b0)    │ tail      (en)
                            └── vbt ◄── bias (iref, en, fast charge)

 altank_bandsel: counts fdiv (VCO/16) for each code at vtune 0.2 and 1.0 V,
                 each window after vtune_ack, and drives b1, b0
```

The pair, tail, varactor, bank and fixed capacitance form the drawn core,
altank_core. The spirals are a lumped model outside the layout, connected at
the core's tankp and tankn pins.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.2 V nominal | the spiral centre tap is on vdd; about 22 pF of cap_cmim from vdd to vss inside the core decouples it |
| en | in | CMOS | 1 runs, 0 powers down |
| iref | in | 50 uA into the pin | from the radio's bias block, which turns it off with en; pulled to vss inside in power-down |
| vtune | in | 0.2 to 1.0 V | varactor control from the loop filter; about 22 pF to vss inside the core |
| b1, b0 | in | CMOS | band code; 0 has the fewest capacitors and the highest frequency |
| outp, outn | out | CML | buffered differential output to the divider input |

The band-select counter, altank_bandsel, has these ports.

| Port | Direction | Function |
|---|---|---|
| clk_ref | in | reference clock, 32 MHz |
| rst_n | in | reset, asserted asynchronously and released on clk_ref |
| start | in | a rising edge starts a search; ignored while one runs |
| fdiv | in | VCO/16 from the divider, up to 180 MHz, asynchronous to clk_ref |
| target[12:0] | in | the wanted channel's count over one window, held during a search |
| vtune_ack | in | the radio's answer to vtune_req: vtune has settled |
| code[1:0] | out | band code to b1, b0; holds the chosen code after done |
| vtune_hold | out | 1 while a search owns vtune |
| vtune_level | out | 0 asks for 0.2 V, 1 for 1.0 V; valid while vtune_req is 1 |
| vtune_req | out | handshake request |
| done | out | the search has finished |
| fail | out | no code holds the target, the radio did not answer, or fdiv stopped |

The target is round(f_channel / 16 · W / f_ref), with W = 1024 clk_ref cycles
in a window. One count is then 500 kHz of VCO frequency, and the band edges
2.400 and 2.4835 GHz are 4800 and 4967 counts.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| vtune | 0.2 | | 1.0 | V |
| iref | | 50 | | uA |
| Loop-filter source impedance at vtune (benches) | | 10 | | kohm |
| clk_ref | | 32 | | MHz |
| fdiv | | | 180 | MHz |

The corners are tt (1.2 V, 27 C), slow_cold and slow_hot (ss, 1.08 V, -40 and
85 C, wcs passives), fast_cold and fast_hot (ff, 1.32 V, -40 and 85 C, bcs
passives), and fast_hot_wcs (ff, 1.32 V, 85 C, wcs passives), the crossing at
which the band top sits lowest.

## Characteristics

<!-- results: begin -->
Figures from the CI run of commit 01590c7 (fresh clone, empty HOME, 8 cores). The Source column says what each bench simulates: the drawn core's extraction (capacitance only) with the bias, buffer and spirals as schematics and models, or one block's schematic alone. fast_hot_wcs is ff, 1.32 V, 85 C with wcs passives. A mismatch column gives the worst of six fixed-seed samples at tt. A blank cell was not run there, and every row with no figure stands in `signoff/pending` with its reason.

| Row | Limit | Unit | Source | tt | slow_cold | slow_hot | fast_cold | fast_hot | fast_hot_wcs | mismatch |
|---|---|---|---|---|---|---|---|---|---|---|
| coverage | ≥ 0 | MHz | extracted core | 188.3 | 221.9 | 217.8 | 161.1 | 159.3 | 173.8 |  |
| overlap | ≥ 20 | % | extracted core | 66.95 | 64.53 | 61.77 | 68 | 62.14 | 51.05 |  |
| tuning_range | ≥ 18 | % | extracted core | 25.1 | 27.8 | 26.69 | 22.23 | 20.52 | 21.23 |  |
| coverage_mismatch | ≥ 0 | MHz | extracted core |  |  |  |  |  |  | 186.3 |
| overlap_mismatch | ≥ 20 | % | extracted core |  |  |  |  |  |  | 66.69 |
| startup | ≤ 200 | ns | extracted core | 16.56 | 19.17 | 22.02 | 11.42 | 13.46 | 14.68 |  |
| startup_mismatch | ≤ 200 | ns | extracted core |  |  |  |  |  |  | 15.35 |
| loop_gain | ≥ 2 |  | extracted core, pair schematic |  |  | 2.578 |  |  |  |  |
| phase_noise | ≤ -108 | dBc/Hz | estimate on extracted core | -115.2 | -116.9 | -115.3 | -116.5 | -114.9 | -114.5 |  |
| phase_noise_typical (stretch) | ≤ -113 | dBc/Hz | estimate on extracted core | -115.2 |  |  |  |  |  |  |
| supply_current | ≤ 4 | mA | extracted core | 3.501 |  |  |  |  |  |  |
| powerdown_current | ≤ 2 | uA | extracted core |  |  |  |  | 0.6887 |  |  |
| function_typical | ≥ 300 | mV | extracted core | 482.1 |  |  |  |  |  |  |
| function | ≥ 300 | mV | extracted core | 482.1 | 499 | 492.8 | 463.4 | 456.6 | 524 |  |
| model_agreement | ≤ 1 | % | Verilog-A model against extracted core | 0.41 | 0.816 | 0.487 | 0.401 | 0.504 | 0.482 |  |
| startup_q53 (stretch) | ≤ 200 | ns | extracted core | 21.84 |  |  |  |  |  |  |
| bandsel_bench | ≤ 0 |  | RTL in Icarus around the model | 0 |  |  |  |  |  |  |
| bandsel_reset | ≤ 0 |  | RTL in Icarus around the model | 0 |  |  |  |  |  |  |
| bandsel_routed | ≤ 0 |  | routed netlist (OpenROAD) | 0 |  |  |  |  |  |  |
| bandsel_slack_slow | ≥ 0 | ns | routed netlist (OpenROAD) | 0.349 |  |  |  |  |  |  |
| bandsel_slack_fast | ≥ 0 | ns | routed netlist (OpenROAD) | 0.115 |  |  |  |  |  |  |
| bank_q_bit0 | ≥ 22 |  | bank schematic | 35.19 | 27.05 | 22.96 | 48.91 | 38.77 | 31.77 |  |
| bank_q_bit1 | ≥ 22 |  | bank schematic | 37.13 | 28.54 | 24.23 | 51.6 | 40.91 | 33.52 |  |
| spiral_q | ≥ 9.8 and ≤ 10.2 |  | spiral model | 10.02 | 10.02 | 10.02 | 10.02 | 10.02 | 10.02 |  |
| spiral_q53 | ≥ 5.1 and ≤ 5.5 |  | spiral model | 5.295 | 5.295 | 5.295 | 5.295 | 5.295 | 5.295 |  |
| spiral_srf | ≥ 8 | GHz | spiral model | 14.9 | 14.9 | 14.9 | 14.9 | 14.9 | 14.9 |  |
| loop_gain_typical | ≥ 2.5 |  | extracted core, pair schematic | 2.918 |  |  |  |  |  |  |
| chosen_code_band | ≥ 0 | MHz | extracted core | 96.35 | 78.54 | 65.21 | 83.86 | 45.01 | 46.09 |  |
| vtune_ripple | ≤ 10 | mV | extracted core | 4.14 | 1.7 | 2.18 | 4.49 | 4.1 | 4.73 |  |
| tank_swing | ≥ 400 | mV | extracted core | 629 | 571.3 | 558.7 | 693 | 658.1 | 594 |  |
| bias_settle | ≤ 60 | ns | bias schematic | 44.2 | 46.29 | 44.73 | 38.88 | 43.01 | 55.02 |  |
| bias_early | ≤ 20 | ns | bias schematic | 5.064 | 7.777 | 7.641 | 2.451 | 2.592 | 2.672 |  |
| buffer_swing | ≥ 340 | mV | buffer schematic | 490.9 | 515.3 | 506.1 | 472.3 | 451.7 | 510.5 |  |
| stress_varactor_gate | ≤ 1.5 | V | extracted core |  |  |  | 1.531 | 1.512 |  |  |
| stress_varactor_body | ≤ 1.5 | V | extracted core |  |  |  | 1.732 | 1.717 |  |  |
| stress_pair_vgs | ≤ 1.5 | V | extracted core | 0.9317 | 0.9901 | 0.9467 | 0.9318 | 0.8899 | 0.8511 |  |
| stress_pair_vgd | ≤ 1.5 | V | extracted core | 0.9156 | 0.9759 | 0.9292 | 0.9167 | 0.8724 | 0.831 |  |
| stress_pair_vds | ≤ 1.5 | V | extracted core | 0.9317 | 0.9901 | 0.9467 | 0.9318 | 0.8899 | 0.8511 |  |
| stress_switch_vgd | ≤ 1.5 | V | extracted core |  |  |  | 1.655 | 1.641 |  |  |
| stress_switch_vgs | ≤ 1.5 | V | extracted core |  |  |  | 1.656 | 1.643 |  |  |
| stress_switch_vds | ≤ 1.5 | V | extracted core | 0.7447 | 0.8055 | 0.7663 | 0.7329 | 0.6973 | 0.689 |  |
| model_coverage | ≥ 0 | MHz | Verilog-A model against extracted core | 181.8 | 217 | 212.1 | 154.4 | 152.2 | 191.7 |  |
| model_overlap | ≥ 20 | % | Verilog-A model against extracted core | 67.43 | 63.31 | 61.99 | 67.71 | 61.72 | 50.88 |  |
| model_tuning_range | ≥ 18 | % | Verilog-A model against extracted core | 25.39 | 26.97 | 26.2 | 22.7 | 21.02 | 21.71 |  |
| core_tuning_range | ≥ 18 | % | extracted core | 25.31 | 27.97 | 26.86 | 22.43 | 20.68 |  |  |
| core_rules | ≤ 0 |  | no figure |  |  |  |  |  |  |  |
<!-- results: end -->

## Tuning

![Tuning curves per code](tuning.png)

Each code's tuning curve comes from the Verilog-A model fitted to the
extracted core at that corner (lines, from the CI run of commit 01590c7, drawn
by `scripts/plots.py`), with the extracted core's own
transients at vtune 0.2, 0.6 and 1.0 V (dots). The grey band is 2.400 to
2.4835 GHz. The code chosen for the band centre holds the whole band at every
corner (row chosen_code_band), but the counter picks a code for each channel.

## Start-up

![Start-up envelope](startup.png)

The envelope is the peak differential tank swing from enable, in code 3 at
vtune 0.2 V, the slowest case, from a 1 uV differential initial condition on
the extracted core (the `startup` bench in the CI run of commit 01590c7, drawn
by `scripts/plots.py`). The fast-charge path brings the tail to within 3% of its
final current in about 55 ns at the worst corner.

## Supply

The spiral's centre tap is the vdd pin, and the core holds about 22 pF of
cap_cmim from vdd to vss (eight 43 um plates). Every whole-circuit bench feeds
the pin from its supply through a package of 1 nH in series with 0.2 ohm
(`benches/package.spice`), with the reference, the code drivers and the
divider load left on the bench supply. The package and the decoupling
resonate at 0.99 GHz at tt (`supply_z` bench, row supply_resonance), where
the pin's impedance peaks at 108 ohm, against 2.8 ohm at 2.4418 GHz and
1.7 ohm at twice that frequency.

| Figure (code 3, vtune 0.2 V, start-up bench at tt) | Value | Unit |
|---|---|---|
| Peak ripple at the vdd pin, settled (row supply_ripple, limit 5) | 1.97 | mV |
| Largest deviation of the vdd pin from the supply after enable | 3.27 | mV |
| Peak ripple at the vdd pin with no decoupling in the core | 7.2 | mV |

The last line comes from the same bench on the extraction before the
decoupling was drawn. The ripple is at 2 f0, and the deviation after enable
is the dip while the tail's fast charge draws current through the package.

## Phase noise

The phase noise is an estimate, not a simulated phase noise, because ngspice
has no periodic noise analysis. It is L = kT Rs (1+F) / (A²/2) (ω0/Δω)² at
1 MHz offset, taken at the mean operating point of the oscillation. A transient
of the extracted core on the spirals gives A, f0, the tank loss and the
time-averaged node voltages, each over whole cycles between 12 and 24 ns.

Rs is (ω0 L_diff)² G, where G is the tank's loss at the settled swing. An
ammeter between each tank net and the pair's drains and gates reads the
current that the pair drives into the tank. In steady state its fundamental
supplies every other loss on the tank, so G is the in-phase part of that
fundamental over the fundamental of the differential tank voltage.

F is the noise current that the pair and tail put into the tank port in
`.noise`, over 4kT G, with the pair and tail held at their time-averaged node
voltages (tank nets, tail, foot, tail gate and enable) through 1 H, which is
open at f0. At that bias the tail's noise is common mode and does not reach
the differential port, so the tail's own drain noise at 2 f0 is read from a
copy of the extracted tail devices at the same bias, and 1/π² of it is added,
the share that the fundamental of the switching moves to f0. Noise that the
tank's other devices make beyond the thermal noise of their small-signal
loss counts in F as well.

The estimate is judged at every code at both tune ends and at the tune level
of that code's lowest tank Q. That level comes from an AC sweep of vtune from
0.2 to 1.0 V in 0.05 V steps, with Q = 1/(ω L_diff G_tank) at the
small-signal resonance, where G_tank is the loss without the pair's
cross-coupled gain.

Noise on vtune is outside the estimate. With a one-sided density Sv on vtune
and a tuning gain Kv, it adds Kv² Sv / (2 Δf²). The tuning gain is taken at
the chosen code from transients 50 mV either side of the level that gives
2.4418 GHz, and the bench prints the density that adds 1 dB to that code's
estimate.

| Figure | Meaning |
| --- | --- |
| `pn_1mhz_dbc` | worst estimate over every code and tune level, at the mean operating point |
| `pn_code0_dbc` to `pn_code3_dbc` | worst estimate of each code |
| `pn_worst_code`, `pn_worst_vtune_v` | where the worst estimate lies |
| `pn_balanced_1mhz_dbc` | worst estimate with the small-signal G_tank and F at the balanced DC point |
| `q_min_vtune_code0_v` to `q_min_vtune_code3_v` | tune level of each code's lowest tank Q |
| `chosen_code`, `chosen_vtune_v` | code and tune level that give 2.4418 GHz |
| `tuning_gain_mhz_per_v` | Kv at the chosen code and level |
| `vtune_noise_nv_rthz` | vtune noise density at 1 MHz that adds 1 dB to the chosen code's estimate |

## Band selection

A search measures each code from 0 to 3 at both tune ends. For each, the
counter sets the code and vtune_level, waits for vtune_ack to be low, raises
vtune_req, waits for vtune_ack, counts fdiv over one window, drops
vtune_req and waits for vtune_ack to fall. Each wait has its own time-out.
It then picks the code whose range [n_low, n_high] holds the target with the
largest min(target − n_low, n_high − target) and raises done. If no code
holds the target, a wait runs out, or a window counts too few fdiv edges, it
raises done and fail and keeps the code it had before. Every search ends
with done and vtune_hold low.

fdiv is counted in its own clock domain. The window enable crosses into it
through a two-flop synchronizer and returns the same way, and the count is
read only after the returned enable has fallen. A window whose enable never
returns, or does not fall within 8 clk_ref cycles, counts as no oscillation.

The counter goes through the kit's stock OpenROAD flow (`flow/run.sh`) with
timing at the slow and the fast corner and a 5% derate.

## Model

The Verilog-A model `model/altank_vco.va` maps vtune and the code to the
static frequency and the peak differential amplitude. The tank is the
spiral pair's L in series with its loss R and its self-capacitance, against
the core's fixed capacitance, each code's bank capacitance and the
varactor's C-V averaged over the swing with a sin² weight. The amplitude is
the core's fundamental current over the tank's parallel loss, and the two
are iterated to agreement. The varactor's loss and the capacitance that its
small-signal C-V misses at the real swing enter as parabolas in vtune, the
loss with each code's own departure from the common parabola. The `model` bench fits every parameter to the
extracted core at each corner: the spirals from AC, the varactor's C-V from
an AC sweep of vtune, and the fixed and bank capacitance, the current and
the loss from transients of the core driven across the tank at its swing.

## Layout

![altank_core layout](altank_core.png)

The core is one Magic cell, 185 by 376 um, drawn by `layout/altank_core.tcl`
with the kit's device generators. It is mirror-symmetric about its vertical
axis, and the tank rails run on TopMetal2 to tankp and tankn at the top edge.

## Exceptions and open items

Every item below stands in `signoff/pending`, which CI prints after each run.

| Item | Status |
|---|---|
| Varactor gate to channel (stress_varactor_gate) | exception: 1.53 V peak at fast_cold against the 1.5 V rating of sg13_lv; the kit's process specification allows 1.65 V for thin-oxide VGS |
| Tank to vss (stress_varactor_body) | exception: 1.73 V peak at fast_cold, the gate-to-body voltage of every gate on the tank, because the spiral's centre tap is vdd |
| Off bank switch, gate to drain and source (stress_switch_vgd, stress_switch_vgs) | exception: 1.66 V peak at fast_cold; a lower off-state bias of the switch nodes would remove it and is not built |
| LU.b and wide-metal spacing on the core (core_rules) | signoff does not take the measurement as a bench; `make rules`, part of `make check`, measures it on the GDS and fails on any violation |
| Fill of the counter's layout (bandsel_fill) | not built; the kit's density and coverage rules are left to the chip and counted apart from the counter's violations |

The stress figures are peak voltages of the extracted core in settled
oscillation (`stress` bench). The phase noise is an estimate, labelled so in
its bench's output, and not a simulated phase noise.
