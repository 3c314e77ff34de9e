# Altank

Altank is a 2.4 GHz LC VCO hard block on IHP SG13G2 for a duty-cycled
low-power radio. It covers 2.400 to 2.4835 GHz with no gap at every corner from
a 1.2 V supply (1.08 to 1.32 V, -40 to 85 C) and reaches settled swing well
within 200 ns of enable. An NMOS cross-coupled pair drives a centre-tapped
tank of two lumped spiral models. A 2-bit binary bank of cap_cmim with sg13_lv
switches picks the band, and an inversion-mode NMOS varactor tunes between the
codes. The tail is mirrored from the radio's 50 uA reference behind a filter
with its pole near 9 kHz (500 kohm and 32 pF), which holds the tail current's
noise at 1 MHz under 30 pA/√Hz. At enable a boosted replica diode charges the
filter within a one-shot of 38 to 62 ns, and a second one-shot bypasses the
filter resistor for about a microsecond. A CML buffer drives the input of the radio's divider. The
core (pair, tail, varactor, bank, fixed capacitance and 44 pF of supply
decoupling at the centre tap) is drawn in Magic, and every bench simulates
its extraction. The tank's devices run on the kit's RF MOS card, the spiral's
loss follows the top metal's temperature coefficient, and the whole-circuit
benches feed vdd through a package of 1 nH and 0.2 ohm.

```
 vdd ──┬────────────── centre tap ────────────────┐
       │  altank_spiral (1.5 nH, Q 10) x 2         │
 tankp ┴──┬────────┬────────┬───────────┬───── tankn
          │        │        │           │
   altank_varactor altank_bank altank_pair  altank_buffer ──► outp/outn ──► divider input
      (vtune)      (b1, b0)     │ tail       (en)
                                └── vbt ◄── altank_bias (iref, en, fast charge)
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.2 V nominal | the spiral centre tap is on vdd; about 44 pF of cap_cmim from vdd to vss inside the core decouples it |
| en | in | CMOS | 1 runs, 0 powers down; raise only once vdd is within its operating range |
| iref | in | 50 uA into the pin | from the radio's bias block, which turns it off with en |
| vtune | in | 0.2 to 1.0 V | varactor control, from the loop filter; about 22 pF to vss inside the core holds the varactor's ripple under 10 mV and adds a pole to the loop filter |
| b1, b0 | in | CMOS | band code, 0 has the fewest capacitors (highest frequency) |
| outp, outn | out | CML | buffered differential output |

The band-select counter `altank_bandsel` (`rtl/altank_bandsel.sv`) picks the
code for the channel that the radio wants. For each code it asks the radio
for vtune at 0.2 and then 1.0 V (vtune_req, vtune_level), waits for vtune_ack,
and counts fdiv (VCO/16) over a window of W clk_ref cycles. It then drives
code to the code whose counts hold target furthest from their ends, and
raises done, or done and fail. The datasheet, `doc/datasheet.md`, describes
it with the rest of the block.

| Port | Direction | Function |
|---|---|---|
| clk_ref, rst_n | in | 32 MHz reference, reset asserted asynchronously and released on clk_ref |
| start | in | a rising edge starts a search |
| fdiv | in | VCO/16, up to 180 MHz, asynchronous to clk_ref |
| target[12:0] | in | the wanted channel's count over one window, round(f / 16 · W / f_ref) |
| vtune_ack | in | the radio's answer: vtune has settled at the requested level |
| code[1:0] | out | band code to b1, b0 |
| vtune_hold, vtune_level, vtune_req | out | the search owns vtune; 0.2 or 1.0 V wanted; request |
| done, fail | out | search finished; no code holds the target, or no answer, or no oscillation |

## Results

<!-- results: begin -->
Figures from the CI run of commit 6d2b96b (fresh clone, empty HOME, 8 cores). The Source column says what each bench simulates: the drawn core's extraction (capacitance only) with the bias, buffer and spirals as schematics and models, or one block's schematic alone. fast_hot_wcs is ff, 1.32 V, 85 C with wcs passives. A mismatch column gives the worst of six fixed-seed samples at tt. A blank cell was not run there, and every row with no figure stands in `signoff/pending` with its reason.

| Row | Limit | Unit | Source | tt | slow_cold | slow_hot | fast_cold | fast_hot | fast_hot_wcs | mismatch |
|---|---|---|---|---|---|---|---|---|---|---|
| coverage | ≥ 0 | MHz | extracted core | 184.9 | 215.6 | 226.8 | 171.9 | 154 | 210.5 |  |
| overlap | ≥ 20 | % | extracted core | 64.42 | 60.6 | 60.87 | 67.05 | 62.07 | 49.5 |  |
| tuning_range | ≥ 18 | % | extracted core | 25.34 | 25.06 | 28.38 | 21.27 | 22.52 | 23.03 |  |
| coverage_mismatch | ≥ 0 | MHz | extracted core |  |  |  |  |  |  | 182.5 |
| overlap_mismatch | ≥ 20 | % | extracted core |  |  |  |  |  |  | 63.97 |
| startup | ≤ 200 | ns | extracted core | 28.56 | 82.02 | 53.41 | 16.49 | 21.48 | 26.4 |  |
| startup_mismatch | ≤ 200 | ns | extracted core |  |  |  |  |  |  | 28.78 |
| loop_gain | ≥ 2 |  | extracted core, pair schematic |  |  | 2.094 |  |  |  |  |
| phase_noise | ≤ -108 | dBc/Hz | estimate on extracted core | -118.3 | -121.3 | -114.2 | -121.7 | -115.5 | -114.5 |  |
| phase_noise_typical (stretch) | ≤ -113 | dBc/Hz | estimate on extracted core | -118.3 |  |  |  |  |  |  |
| supply_current | ≤ 4 | mA | extracted core | 3.547 |  |  |  |  |  |  |
| powerdown_current | ≤ 2 | uA | extracted core |  |  |  |  | 0.879 |  |  |
| function_typical | ≥ 300 | mV | extracted core | 478.2 |  |  |  |  |  |  |
| function | ≥ 300 | mV | extracted core | 478.2 | 465.7 | 421.9 | 473.4 | 448.1 | 494.8 |  |
| model_agreement | ≤ 1 | % | Verilog-A model against extracted core | 0.084 | 0.159 | 0.063 | 0.037 | 0.028 | 0.036 |  |
| startup_q53 (stretch) | ≤ 200 | ns | extracted core | 43.56 |  |  |  |  |  |  |
| bandsel_bench | ≤ 0 |  | RTL in Icarus around the model | 0 |  |  |  |  |  |  |
| bandsel_reset | ≤ 0 |  | RTL in Icarus around the model | 0 |  |  |  |  |  |  |
| bandsel_routed | ≤ 0 |  | routed netlist (OpenROAD) | 0 |  |  |  |  |  |  |
| bandsel_slack_slow | ≥ 0 | ns | routed netlist (OpenROAD) | 0.349 |  |  |  |  |  |  |
| bandsel_slack_fast | ≥ 0 | ns | routed netlist (OpenROAD) | 0.115 |  |  |  |  |  |  |
| bank_q_bit0 | ≥ 22 |  | bank schematic | 35.19 | 27.05 | 22.96 | 48.91 | 38.77 | 31.77 |  |
| bank_off_share | ≤ 25 | % | bank schematic | 17.52 | 16.39 | 16.57 | 18.75 | 18.91 | 15.5 |  |
| bank_q_bit1 | ≥ 22 |  | bank schematic | 37.13 | 28.55 | 24.23 | 51.6 | 40.91 | 33.52 |  |
| spiral_q | ≥ 9.8 and ≤ 10.2 |  | spiral model | 10.02 |  |  |  |  |  |  |
| spiral_q53 | ≥ 5.1 and ≤ 5.5 |  | spiral model | 5.295 |  |  |  |  |  |  |
| spiral_srf | ≥ 8 | GHz | spiral model | 14.9 | 14.9 | 14.9 | 14.9 | 14.9 | 14.9 |  |
| loop_gain_typical | ≥ 2.5 |  | extracted core, pair schematic | 2.829 |  |  |  |  |  |  |
| chosen_code_band | ≥ 0 | MHz | extracted core | 94.61 | 41.49 | 65.99 | 58.14 | 73.65 | 70.41 |  |
| vtune_ripple | ≤ 10 | mV | extracted core | 4.19 | 2.5 | 1.37 | 5.47 | 3.49 | 3.82 |  |
| tank_swing | ≥ 400 | mV | extracted core | 589.3 | 644.8 | 428.6 | 804.6 | 528.3 | 463.2 |  |
| supply_ripple | ≤ 10 | mV | extracted core | 5.29 | 6.922 | 3.617 | 6.559 | 3.513 | 3.216 |  |
| supply_resonance | ≤ 1.5 | GHz | extracted core | 0.722 | 0.6916 | 0.6918 | 0.7563 | 0.7566 | 0.6901 |  |
| bias_settle | ≤ 60 | ns | bias schematic | 96.34 | 247.8 | 233.6 | 41.48 | 40.2 | 86.76 |  |
| bias_landing | ≤ 0 | % | bias schematic | 2.147 | -6.519 | -5.5 | 9.393 | 9.897 | 10.6 |  |
| bias_landing_low | ≥ -3.5 | % | bias schematic | 2.147 | -6.519 | -5.5 | 9.393 | 9.897 | 10.6 |  |
| bias_landing_mismatch | ≥ -3.5 and ≤ 0 | % | bias schematic |  |  |  |  |  |  | 0.3804 |
| bias_leakage | ≥ -1 and ≤ 1 | % | bias schematic | -0.1363 | -0.03326 | -0.06831 | 0.05638 | -0.05287 | -0.02478 |  |
| bias_early | ≤ 20 | ns | bias schematic | 11.45 | 19.16 | 18.93 | 6.178 | 6.162 | 7.57 |  |
| buffer_swing | ≥ 340 | mV | buffer schematic | 490.9 | 515.3 | 506.1 | 472.3 | 451.7 | 510.5 |  |
| stress_varactor_gate | ≤ 1.5 | V | extracted core |  |  |  | 1.648 | 1.457 |  |  |
| stress_varactor_body | ≤ 1.5 | V | extracted core |  |  |  | 1.851 | 1.66 |  |  |
| stress_pair_vgs | ≤ 1.5 | V | extracted core |  | 1.13 |  | 1.104 | 0.7795 |  |  |
| stress_pair_vgd | ≤ 1.5 | V | extracted core |  | 1.121 |  | 1.093 | 0.7505 |  |  |
| stress_pair_vds | ≤ 1.5 | V | extracted core |  | 1.13 |  | 1.104 | 0.7795 |  |  |
| stress_switch_vgd | ≤ 1.5 | V | extracted core |  |  |  | 1.449 | 1.322 |  |  |
| stress_switch_vgs | ≤ 1.5 | V | extracted core |  |  |  | 1.448 | 1.322 |  |  |
| stress_switch_vds | ≤ 1.5 | V | extracted core |  | 0.9418 |  | 0.8909 | 0.6119 |  |  |
| core_rules | ≤ 0 |  | core GDS | 0 |  |  |  |  |  |  |
| pn_with_tail | ≤ -108 | dBc/Hz | estimate on extracted core | -118.3 | -118.9 | -115 | -118.3 | -115.9 | -116 |  |
| model_gain | ≥ 0 | MHz/V | Verilog-A model against extracted core | 39.4 | -52.2 | 61.6 | 24.9 | 26.9 | 22.9 |  |
| model_amplitude | ≤ 5 | % | Verilog-A model against extracted core | 1.45 | 1.55 | 1.14 | 0.47 | 0.47 | 0.56 |  |
| model_coverage | ≥ 0 | MHz | Verilog-A model against extracted core | 181.5 | 212.6 | 222.9 | 168.6 | 150.3 | 214.4 |  |
| model_overlap | ≥ 20 | % | Verilog-A model against extracted core | 65.09 | 61.14 | 61.34 | 67.53 | 62.03 | 49.48 |  |
| model_tuning_range | ≥ 18 | % | Verilog-A model against extracted core | 25.63 | 25.29 | 28.57 | 21.67 | 22.53 | 23.04 |  |
| tail_noise | ≤ 45 | pA/rtHz | extracted core, bias schematic | 26.85 | 24.79 | 24.42 | 29.77 | 28.89 | 25.71 |  |
| startup_toggle_5 | ≤ 200 | ns | extracted core |  |  | 40.63 | 4.79 |  |  |  |
| startup_toggle_20 | ≤ 200 | ns | extracted core |  |  | 41.49 | 10.71 |  |  |  |
| startup_toggle_50 | ≤ 200 | ns | extracted core |  |  | 42.79 | 13.7 |  |  |  |
| core_tuning_range | ≥ 18 | % | extracted core | 25.67 | 25.34 | 28.58 | 21.79 | 22.69 |  |  |
| tank_balance | ≤ 1 | % | extracted core | 0.328 |  |  |  |  |  |  |
<!-- results: end -->

The whole `.ci/run` took 111 min 8 s (6668 s) on 8 cores in that run, over
the aim of 30 minutes by 81 min: the spec check of `signoff/altank.toml` took
3760 s, its planted faults 2622 s, most of it the `model` bench under F2, and
`signoff/core.toml` about 4 min. It used 602 CPU-minutes of user time,
where the 38-minute run of commit f7bfe37, whose README and datasheet tables
came out the same, had at most 309 on its 8 cores: this machine took about
twice the CPU time for the same work. The Makefile's `signoff` target says
why the configurations now run one after the other at one run a core.
The verdict of `signoff/altank.toml` was `SIGNOFF OPEN`: every row was met
except those in `signoff/pending`, stress_varactor_gate (1.648 V at
fast_cold), stress_varactor_body (1.851 V at fast_cold) and model_gain
(-52.2 MHz/V at slow_cold), which carry `out_of_reach`, and the bias rows
bias_settle (247.8 ns at slow_cold), bias_landing (+10.6% at fast_hot_wcs),
bias_landing_low (-6.5% at slow_cold) and bias_landing_mismatch (+3.1% at
tt, sample 4), whose attempts are in `doc/failures.rst`. The verdict of
`signoff/core.toml` was `SIGNOFF PASS`. The planted faults were caught: F1
by loop_gain, F2 by model_coverage, F3 by LVS of the core and F4 by
bandsel_bench. The tail current's noise at 1 MHz was 24.4 to 29.8 pA/√Hz
(row tail_noise, at most 45), and the estimate's power sum with the tail
term at the chosen code -115.0 dBc/Hz at worst (slow_hot, row
pn_with_tail). The phase noise is an estimate at the mean operating point.

## Layout

![altank_core layout](doc/altank_core.png)

The core is one Magic cell, `altank_core`, 185 by 376 um, drawn by
`layout/altank_core.tcl` with the kit's device generators and wired by hand.
It is mirror-symmetric about its vertical axis, with the tankp side on the
left. The supply decoupling fills the bottom, sixteen 43 um cap_cmim squares
from vdd to vss (about 44 pF) in four rows of four. Their bottom plates join
the vss strip along the bottom edge on Metal5, and their top plates are fed
from the vdd line at the top by a 14 um TopMetal2 strap on the axis. The
eight squares of the vtune decoupling follow in two more rows, directly under
the varactor, whose two halves sit side by side above them with their gates
on the tank buses and both diffusions on the vtune bus. The tail and its
foot switch follow, each split into two halves, and the foot's vss returns
on Metal5 to the vtune decoupling plates. Above them the cross-coupled pair
runs as one row of twenty 10-finger units in ABBA order with a shorted dummy
at each end, so that the pair is common-centroid, and the tail's six drops
cross both tank buses alike. The three bank units are stacked above the
pair, each with its two cap_cmim under the two tank rails and its switch and
bias resistors on the axis; the middle unit is drawn mirrored, so that bit
1's two units load tankp and tankn alike. The bank's off-state divider runs
as a zigzag at the right, and the fixed capacitors, bridged on TopMetal1,
and the code drivers close the top. The tank rails run on TopMetal2, 4 um
wide, from the varactor to the tankp and tankn pins at the top edge, where
the spiral model connects. Each pair bus is fed at both rails and each
varactor bus at its quarter points, through via arrays. Every other port is
a labelled pin at an edge: vdd, b0 and b1 at the top, vss along the bottom,
vtune and vbt on the left and en on the right. Substrate ties are joined in
metal to vss.

The extraction is capacitance only and puts about 122 fF of wiring on each
tank net, the two within 0.33% of each other (row tank_balance). Magic writes each finger as its own transistor, and signoff's
extraction gives rfmode 1 to every finger whose gate net is an RF device's
gate in the schematic. `scripts/merge_fingers.py` joins fingers that share
nets, w, l and rfmode into one instance with `m` and the mean of their
junction areas, which keeps the kit's totals exactly, so that each tank
device is one RF instance and the whole-circuit transients stay affordable. The kit's KLayout deck
(DRC) and Magic with netgen (LVS) are run by `signoff`, and `layout/rules.py`
measures LU.b and the spacing beside wide metal on the GDS as well (`make
rules`).

## Building and testing

The project needs the machine's `signoff` command, its sign-off tool, beside
ngspice, xschem, Magic, OpenVAF, Icarus Verilog, Yosys, OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, and the IHP SG13G2 PDK under
`$PDK_ROOT`. Python 3 with numpy, scipy and pytest runs the measurement
package, and matplotlib draws the datasheet's plots (`make plots`, outside
CI). `.ci/run` installs the Python packages into a virtual environment under
`build/venv`, so that it runs on the distribution's own Python 3, and then
runs the test command, `make check`.

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaf cells, compiles the model, draws and extracts the core, runs the whole-circuit bench at tt and runs the counter's flow |
| `make model` | compiles `model/altank_vco.va` with OpenVAF into `build/model/altank_vco.osdi` |
| `make flow` | runs the kit's stock OpenROAD flow on the band-select counter (`flow/run.sh`) |
| `make plots RUN=build/signoff/altank UNFILTERED=folder` | draws the datasheet's tuning, tuning-gain, start-up and tail-noise plots from a sign-off run (`scripts/plots.py`); UNFILTERED names a `tail_noise` run folder of the bias without the filter, drawn beside it |
| `make layout` | writes `build/layout/altank_core.gds` from `layout/altank_core.tcl` |
| `make extracted` | extracts the core (`signoff extract`) and merges its fingers into the netlist that the benches simulate |
| `make rules` | measures LU.b and the spacing beside wide metal on the core's GDS (`layout/rules.py`) and fails on any violation; the `rules` bench of `signoff/altank.toml` runs the same script in CI |
| `make pushing` | frequency pushing at vtune 0.6 V for each code at tt, from tune transients 50 mV either side of the supply, outside CI |
| `make png` | draws `doc/altank_core.png` from the GDS (`scripts/layout_png.py`) |
| `make crossings` | runs each block's bench at the crossings of `benches/crossings.toml`, outside CI (`doc/crossings.rst`) |
| `make check` | the test command: pytest, the netlists, model, layout and extraction, then `signoff run` on every configuration in `signoff/` side by side (each log printed whole when both end), then prints `signoff/pending` |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list, `signoff/pending`,
which also lists every part of the specification not built yet.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells (altank_pair, altank_varactor, altank_bank, altank_bias, altank_buffer); `draw_bank.sh` and `draw_bias.py` typed out the bank and bias schematics |
| `spice/` | hand-written levels above the leaf cells (`altank_core.spice`, `altank.spice`) and the spiral model |
| `layout/` | `altank_core.tcl` (Magic script of the core), `rules.py` (LU.b and wide-metal spacing on a GDS), `extract.toml` (the core's extraction) |
| `benches/` | ngspice benches, their post scripts, bench elements (reference, divider load, package), `crossings.toml`, `pushing.toml` and `design.toml` (the varactor's C and Q in both MOS cards, `signoff sim benches/design.toml varactor_q`) |
| `altank/` | measurement package (frequency, envelope, coverage, worst case, model fitting, phase-noise estimate) |
| `model/` | `altank_vco.va`, the Verilog-A model of frequency and amplitude against vtune and code |
| `rtl/` | `altank_bandsel.sv`, the band-select counter, with its reset testbench and the wrapper that ngspice's d_cosim runs |
| `flow/` | `run.sh` and the configuration, constraints and timing script of the counter's OpenROAD flow |
| `signoff/` | `altank.toml` (whole circuit), `core.toml` (the drawn core), the locked `altank.limits.toml` and `core.limits.toml`, and `pending` |
| `tests/` | pytest, `cases/` for inputs written here, `faults/` for planted-bug patches |
| `scripts/` | `results_table.py` (writes the results table above and the datasheet's from a run's `spec/values.csv`), `datasheet_tables.py` (writes the datasheet's per-corner tables of the model, stress, supply, phase noise, currents, tuning gain and start-up from a run's bench logs, with the bias, tail-noise, enable-toggle and low-frequency phase-noise tables), `merge_fingers.py`, `layout_png.py`, `plots.py` |
| `doc/` | `datasheet.md`, `design_review.rst`, `failures.rst`, `crossings.rst`; `attempts/`, one record for each attempt that a row's `out_of_reach` names; `altank_core.png` (made by `scripts/layout_png.py`), `tuning.png`, `tuning_gain.png`, `startup.png` and `tail_noise.png` (made by `scripts/plots.py` from a named run) |
