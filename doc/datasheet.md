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
| vdd, vss | supply | 1.2 V nominal | the spiral centre tap is on vdd; about 44 pF of cap_cmim from vdd to vss inside the core decouples it |
| en | in | CMOS | 1 runs, 0 powers down; raise only once vdd is within its operating range |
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

The loop gain (rows loop_gain and loop_gain_typical, `loopgain` bench) is
the pair's negative differential conductance, -Re(Y) of the pair alone at its
operating point, over the differential loss conductance of everything else on
the tank, both at the tank's resonance in code 3, worst over vtune from 0.2 to
1.0 V in 0.05 V steps. The pair's own output and gate loss count on the active
side; the broken-loop gain, gm/2 times the tank's differential resistance with
that loss on the tank side, reads lower wherever it is above 1.

## Tuning

![Tuning curves per code](tuning.png)

Each code's tuning curve comes from the Verilog-A model fitted to the
extracted core at that corner (lines), with the extracted core's own
transients (dots) at every level that the bench runs: the fit levels 0.1 V
apart and the grid between them where the model is judged, both
from the `model` bench of the run named under the plot's table below, drawn
by `scripts/plots.py`. The grey band is 2.400 to 2.4835 GHz. The code chosen
for the band centre holds the whole band at every corner (row
chosen_code_band), but the counter picks a code for each channel.

![Tuning gain per code](tuning_gain.png)

The tuning gain is the slope of the model's tuning curve, smallest and
largest over vtune 0.2 to 1.0 V, in MHz/V (model, fitted to the extracted
core). It is largest where the varactor's channel crosses into inversion and
smallest at the tune ends. The steps every 0.1 V in the plot are the
model's: its large-signal tables are linear in vtune between the levels
where the core was run, so its slope jumps at each of them.

<!-- gain: begin -->
From the CI run of commit 6d2b96b (fresh clone, empty HOME, 8 cores).

| Code | tt | slow_cold | slow_hot | fast_cold | fast_hot | fast_hot_wcs |
|---|---|---|---|---|---|---|
| 0 | 65 to 678 | 114 to 551 | 107 to 766 | 38 to 578 | 39 to 805 | 35 to 761 |
| 1 | 54 to 646 | 69 to 545 | 66 to 733 | 33 to 556 | 34 to 763 | 30 to 723 |
| 2 | 46 to 621 | -52 to 530 | 73 to 676 | 28 to 538 | 30 to 727 | 26 to 671 |
| 3 | 39 to 590 | -3 to 497 | 62 to 609 | 25 to 526 | 27 to 682 | 23 to 608 |
<!-- gain: end -->

The varactor's gate sits on the tank's common mode at vdd, so the supply
tunes the oscillator much as vtune does, with the opposite sign. The pushing
below is at vtune 0.6 V at tt, from tune transients with the supply 50 mV
below and above 1.2 V (`make pushing`, extracted core, run on commit 8633c78).
Supply noise on the vdd pin adds to the phase noise through it as noise on
vtune does through the tuning gain.

| Code | 0 | 1 | 2 | 3 | Unit |
|---|---|---|---|---|---|
| Pushing at vtune 0.6 V, tt | -541 | -500 | -455 | -404 | MHz/V |

## Varactor

Each varactor half is 96 one-finger sg13_lv devices of 2/0.35 um on the kit's
RF card, gate on the tank and both diffusions on vtune. Its capacitance and Q
at 2.44 GHz against vtune, with the gate at the corner's vdd, come from the
`varactor_q` design bench (`signoff sim benches/design.toml varactor_q`, one
half's schematic, run on commit e73f9b2). The Q has its minimum where the
channel is weakly inverted, which moves with vdd and the threshold.

| vtune (V) | C tt (fF) | Q tt | C slow_hot (fF) | Q slow_hot | C fast_cold (fF) | Q fast_cold |
|---|---|---|---|---|---|---|
| 0.2 | 1115 | 57.3 | 1044 | 49.2 | 1186 | 62.3 |
| 0.4 | 1081 | 49.7 | 985 | 37.3 | 1166 | 58.2 |
| 0.6 | 999 | 34.7 | 780 | 19.0 | 1126 | 49.2 |
| 0.65 | 955 | 29.3 | 643 | 15.6 | 1110 | 45.5 |
| 0.7 | 884 | 23.5 | 470 | 16.0 | 1087 | 41.0 |
| 0.75 | 761 | 18.2 | 349 | 26.7 | 1054 | 35.4 |
| 0.8 | 568 | 15.6 | 305 | 55.0 | 1001 | 28.9 |
| 0.85 | 389 | 22.5 | 293 | 83.4 | 905 | 21.8 |
| 0.9 | 318 | 51.5 | 290 | 95.1 | 719 | 15.9 |
| 1.0 | 298 | 99.4 | 287 | 98.6 | 333 | 46.5 |

## Start-up

![Start-up envelope](startup.png)

The envelope is the peak differential tank swing from enable, in code 3 at
vtune 0.2 V, where the loop gain is lowest, from a 1 uV differential initial
condition on the extracted core (`startup` bench, drawn by
`scripts/plots.py`). t90 is judged against the settled swing of a second run
in the same deck with en high from the start, so the bias sits at its
operating point and no slow residual of the tail filter reads as settled.
t90 counts from an en edge with vdd already in range. With en high while
vdd rises, the fast charge does not fire and the tail settles through its
filter's 16 us time constant, so start-up then fails the 200 ns limit (design
review R53, from runs outside the project's benches). The benches raise en
only on a supply already in range, so no minimum delay from vdd to en is
given.
The fast charge lands the tail about 6% low at the slow corners (see Bias),
so there the envelope first settles low and then follows the tail as the
bypass brings it up. The smallest settled swing lies at the varactor's
loss peak, about 0.45 V below vdd on vtune (row tank_swing, `swing` bench,
from a run with en high throughout).

<!-- startup: begin -->
From the CI run of commit 6d2b96b (fresh clone, empty HOME, 8 cores).

| Corner | t90 (ns) | Settled swing (mV) | Smallest seed (uV) | vdd pin deviation after enable (mV) |
|---|---|---|---|---|
| tt | 28.6 | 607 | 0.185 | 16.32 |
| slow_cold | 82.0 | 724 | 0.0809 | 6.75 |
| slow_hot | 53.4 | 436 | 4.35e-05 | 6.48 |
| fast_cold | 16.5 | 846 | 7.28 | 30.39 |
| fast_hot | 21.5 | 521 | 1.3 | 27.35 |
| fast_hot_wcs | 26.4 | 462 | 0.555 | 24.88 |
<!-- startup: end -->

The `toggle` bench powers the oscillating circuit down for 5, 20 and 50 ns
and enables it again (code 3, vtune 0.2 V). Both one-shots of the bias block
have their delay nodes recharged within about 1 ns of en falling, so every
enable gets a full fast charge and a full bypass, and vbt is pulled to vss
through a stacked pair while en is low. t90 counts from the re-enable edge
against the settled swing.

<!-- toggle: begin -->
From the CI run of commit 6d2b96b (fresh clone, empty HOME, 8 cores).

| Corner | Settled swing (mV) | en low 5 ns | en low 20 ns | en low 50 ns |
|---|---|---|---|---|
| slow_hot | 436 | 40.6 ns, vbt 574 mV | 41.5 ns, vbt 528 mV | 42.8 ns, vbt 438 mV |
| fast_cold | 846 | 4.8 ns, vbt 433 mV | 10.7 ns, vbt 313 mV | 13.7 ns, vbt 144 mV |
<!-- toggle: end -->

## Bias

The tail gates of the pair and the buffer sit behind 500 kohm of rhigh and
32 pF of cap_cmim, a pole near 9 kHz, so the mirror's and the reference's
noise, multiplied by 48 in the tail, is about 40 dB down at 1 MHz. At enable
a one-shot of about 38 to 62 ns drives about 2 mA from a PMOS mirror (30
times a 2-unit copy of the diode) into vbt through a T-switch, and a 60-unit
replica of that copy lands vbt where it sinks the boost. A second one-shot of
about 0.6 to 1.7 us then closes a switch from vdiode to vbt, so the landing
error and the switches' charge settle with the filter capacitor over the
diode's transconductance, about 110 ns, instead of through the 16 us pole.
The settled values are the operating point with en high; the `bias` bench
runs the bias block with both tails as loads for 11 us from enable. The
boost's burst of about 2 mA through the package's 1 nH takes the vdd pin
16 mV below the supply at tt and 30 mV at fast_cold right after enable
(`startup` bench), against 3 mV before the filter.

The boost mirror's drain sits on the PMOS diode, which follows vdd, so the
landing error follows the supply: about 6% low at 1.08 V, 2% high at tt and
9 to 11% high at 1.32 V. No cascode fits at 1.08 V. The rows bias_landing,
bias_landing_low, bias_landing_mismatch and bias_settle are unmet at some
corners and stand in `signoff/pending` (six attempts in `doc/failures.rst`).
The offsets in the table are the tail's deviation at 1 and 10 us after
enable times the tail gain at 2.4418 GHz from the `pnoise` bench, the
carrier's offset from its settled frequency at those times.

<!-- bias: begin -->
From the CI run of commit 6d2b96b (fresh clone, empty HOME, 8 cores).

| Corner | One-shot (ns) | Landing (%) | 40% (ns) | Within 3% (ns) | Bypass (ns) | At 1 us (%) | At 10 us (%) | Offset at 1 us (MHz) | Offset at 10 us (MHz) | Leakage shift (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 48.3 | +2.1 | 11.5 | 96.3 | 1032 | +0.21 | -0.03 | -0.05 | +0.01 | -0.14 |
| slow_cold | 62.3 | -6.5 | 19.2 | 247.8 | 1712 | +0.09 | +0.07 | -0.08 | -0.06 | -0.03 |
| slow_hot | 60.2 | -5.5 | 18.9 | 233.6 | 1245 | +0.10 | +0.04 | +0.00 | +0.00 | -0.07 |
| fast_cold | 38.4 | +9.4 | 6.2 | 41.5 | 806 | -0.57 | -0.31 | +0.47 | +0.26 | +0.06 |
| fast_hot | 39.3 | +9.9 | 6.2 | 40.2 | 602 | -0.33 | -0.15 | -0.03 | -0.01 | -0.05 |
| fast_hot_wcs | 58.0 | +10.6 | 7.6 | 86.8 | 1247 | +0.25 | -0.11 | +0.02 | -0.01 | -0.02 |
<!-- bias: end -->

## Supply and current

The spiral's centre tap is the vdd pin, and the core holds about 44 pF of
cap_cmim from vdd to vss (sixteen 43 um plates). Every whole-circuit bench
feeds the pin from its supply through a package of 1 nH in series with
0.2 ohm (`benches/package.spice`), with the reference, the code drivers and
the divider load left on the bench supply. The varactor's channel charge
moves at 2 f0 in common mode, most at its loss peak, and flows through the
centre tap, so the ripple is read there (`swing` bench, code 3 at vtune
0.45 V below vdd). The package and the decoupling resonate well below the
band (`supply_z` bench).

<!-- supply: begin -->
From the CI run of commit 6d2b96b (fresh clone, empty HOME, 8 cores).

| Figure | tt | slow_cold | slow_hot | fast_cold | fast_hot | fast_hot_wcs | Unit |
|---|---|---|---|---|---|---|---|
| Peak ripple at the vdd pin, settled (row supply_ripple, limit 10) | 5.29 | 6.92 | 3.62 | 6.56 | 3.51 | 3.22 | mV |
| Largest deviation of the vdd pin from the supply after enable | 16.32 | 6.75 | 6.48 | 30.39 | 27.35 | 24.88 | mV |
| Resonance of the package with the decoupling (row supply_resonance) | 0.722 | 0.692 | 0.692 | 0.756 | 0.757 | 0.690 | GHz |
| Pin impedance at that resonance | 78.4 | 73.4 | 73.7 | 83.3 | 84.7 | 74.9 | ohm |
| Pin impedance at 2.4418 GHz | 1.41 | 1.29 | 1.30 | 1.55 | 1.56 | 1.28 | ohm |
| Pin impedance at 4.8836 GHz | 0.79 | 0.71 | 0.71 | 0.88 | 0.88 | 0.71 | ohm |
<!-- supply: end -->

The supply current of the whole circuit is held at tt (row supply_current)
and its power-down current at fast_hot (row powerdown_current). The table
below splits the enabled current by block from the `bias` bench, which runs
the bias block's schematic with its two tails held at 0.6 V: the tail of
the core's pair, the buffer's tail, and the bias block with the bench's
reference. The whole circuit drew 3.547 mA at tt in the same run (row
supply_current), 102 uA more than the three blocks; the bank's off-state
divider (ten rppd segments of about 2.5 kohm, 0.7 vdd at its tap) takes
about 48 uA of it at 1.2 V, and the rest was not broken down.

<!-- currents: begin -->
From the CI run of commit 6d2b96b (fresh clone, empty HOME, 8 cores).

| Corner | Tail, core (mA) | Buffer (mA) | Bias and reference (mA) | Power-down, whole circuit (uA) |
|---|---|---|---|---|
| tt | 2.432 | 0.912 | 0.100 | 0.040 |
| slow_cold | 2.380 | 0.893 | 0.099 |  |
| slow_hot | 2.364 | 0.887 | 0.099 |  |
| fast_cold | 2.506 | 0.940 | 0.101 |  |
| fast_hot | 2.431 | 0.912 | 0.101 | 0.879 |
| fast_hot_wcs | 2.429 | 0.911 | 0.101 |  |
<!-- currents: end -->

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

Noise near DC reaches the frequency by three other paths, each printed
beside the estimate and labelled as an estimate. Each channel's tune level at
the chosen code (2.402, 2.4418 and 2.480 GHz) is found by secant steps on
short transients of the core until its own frequency is within 5 MHz, and
the gains are read there. A density n through a gain K adds, as narrowband
FM, L = 10 log10((K n / Δf)² / 2).

1. The tail current's noise (`tail_noise` bench) through the tail gain K_I,
   a central difference of the core's frequency over +-10% of its tail
   current with the zero step printed beside it. Its power sum with the
   code's worst estimate is held as the row pn_with_tail at every corner and
   channel.
2. Noise on vtune through the tuning gain, read from transients 50 mV
   either side of each channel's level. The bench prints the density that
   adds 1 dB to the chosen code's estimate, and the table gives the term
   that the benches' own loop filter (10 kohm into the core's 22 pF of vtune
   decoupling) would add, computed by `scripts/datasheet_tables.py` from the
   resistor's thermal noise and that pole, not simulated.
3. Noise on vdd through the pushing, from one more run at the corner's vdd
   plus 2% at 2.4418 GHz, with the density that adds 1 dB.

The last two belong to the radio. Rael and Abidi's closed form for the noise
factor ("Physical processes of phase noise in differential LC oscillators"),
F = 1 + 4γIR/(πV0) + γ(4/9) g_m,bias R, with I, R and V0 from the same
transient and the tail's own noise at 2 f0 for γ g_m,bias, is printed beside
the estimate for every code as a cross-check, for a pair γ of 2/3 and 1.
The expression was typed from its published form; the paper was not at hand
to check the 4/9 of its tail term.

| Figure | Meaning |
| --- | --- |
| `pn_1mhz_dbc` | worst estimate over every code and tune level, at the mean operating point |
| `pn_code0_dbc` to `pn_code3_dbc` | worst estimate of each code |
| `pn_worst_code`, `pn_worst_vtune_v` | where the worst estimate lies |
| `pn_balanced_1mhz_dbc` | worst estimate with the small-signal G_tank and F at the balanced DC point |
| `q_min_vtune_code0_v` to `q_min_vtune_code3_v` | tune level of each code's lowest tank Q |
| `chosen_code`, `chosen_vtune_v` | code and tune level that give 2.4418 GHz |
| `tuning_gain_mhz_per_v` | Kv at the chosen code and the level of 2.4418 GHz |
| `vtune_noise_nv_rthz` | vtune noise density at 1 MHz that adds 1 dB to the chosen code's estimate |
| `chNNNN_vtune_v`, `chNNNN_f_ghz` | level and frequency found for the channel (2402, 2442 and 2480 MHz) |
| `chNNNN_gain_mhz_per_v`, `chNNNN_ki_mhz_per_ma` | tuning gain and tail gain at that level |
| `chNNNN_tail_dbc`, `chNNNN_pn_with_tail_dbc` | tail term and its power sum with the estimate |
| `pn_with_tail_dbc` | worst power sum over the three channels (row pn_with_tail) |
| `itail_noise_pa` | tail current noise at 1 MHz used for the tail term |
| `pushing_mhz_per_v`, `vdd_noise_nv_rthz` | pushing at 2.4418 GHz and the vdd noise that adds 1 dB |
| `pn_closed_codeN_gammaG_dbc` | closed-form cross-check for code N and pair γ G |

The table gives the worst estimate of each corner and where it lies, the
balanced-point figure, and a figure of merit computed from the estimate,
FOM = -L + 20 log10(f0/Δf) - 10 log10(P/1 mW) with f0 = 2.4418 GHz, Δf =
1 MHz and P the corner's vdd times the tail current of the core's pair (from
the `bias` bench). Both are estimates, not simulated phase noise.

<!-- pnoise: begin -->
From the CI run of commit 6d2b96b (fresh clone, empty HOME, 8 cores).

| Corner | Estimate (dBc/Hz) | Where (code, vtune) | Balanced point (dBc/Hz) | Tail current (mA) | Figure of merit (dBc/Hz) | Chosen code, vtune | Tuning gain (MHz/V) | vtune noise for 1 dB (nV/√Hz) |
|---|---|---|---|---|---|---|---|---|
| tt | -118.3 | 3, 0.75 V | -114.8 | 2.432 | 181.4 | 2, 0.697 V | 606 | 1.35 |
| slow_cold | -121.3 | 3, 0.60 V | -116.9 | 2.380 | 185.0 | 2, 0.608 V | 519 | 1.08 |
| slow_hot | -114.2 | 3, 0.60 V | -112.0 | 2.364 | 177.9 | 2, 0.665 V | 657 | 1.94 |
| fast_cold | -121.7 | 0, 1.00 V | -117.8 | 2.506 | 184.3 | 2, 0.783 V | 523 | 1.07 |
| fast_hot | -115.5 | 3, 1.00 V | -112.8 | 2.431 | 178.2 | 2, 0.820 V | 643 | 1.78 |
| fast_hot_wcs | -114.5 | 3, 1.00 V | -112.3 | 2.429 | 177.2 | 1, 0.830 V | 651 | 1.75 |
<!-- pnoise: end -->

The mean-operating-point figure holds the pair at a lower gate bias than the
balanced point, where its noise is lower, so it can read optimistic, and the
balanced-point figure is printed beside it. For code 3 the closed form
reads about 3 to 5 dB above that code's estimate, most of it in its tail
term, so the three figures bracket the VCO's own phase noise.

### Low-frequency paths at the chosen code

<!-- lowfreq: begin -->
From the CI run of commit 6d2b96b (fresh clone, empty HOME, 8 cores).

| Corner | Channel (GHz) | Code, vtune (V) | f (GHz) | Tuning gain (MHz/V) | Tail gain (MHz/mA) | Tail term (dBc/Hz) | Estimate (dBc/Hz) | Sum (dBc/Hz) | 10 kohm loop filter (dBc/Hz) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.402 | 2, 0.628 | 2.4007 | 553 | 0.9 | -155.0 | -118.9 | -118.9 | -110.6 |
| tt | 2.4418 | 2, 0.697 | 2.4411 | 606 | -10.0 | -134.4 | -118.9 | -118.8 | -109.8 |
| tt | 2.480 | 2, 0.764 | 2.4823 | 614 | -23.6 | -127.0 | -118.9 | -118.3 | -109.7 |
| slow_cold | 2.402 | 2, 0.528 | 2.4018 | 516 | -21.7 | -128.4 | -122.2 | -121.3 | -112.3 |
| slow_cold | 2.4418 | 2, 0.608 | 2.4441 | 519 | -35.4 | -124.1 | -122.2 | -120.1 | -112.3 |
| slow_cold | 2.480 | 2, 0.677 | 2.4784 | 463 | -47.1 | -121.7 | -122.2 | -118.9 | -113.2 |
| slow_hot | 2.402 | 2, 0.610 | 2.4056 | 667 | 12.3 | -133.4 | -115.1 | -115.0 | -108.2 |
| slow_hot | 2.4418 | 2, 0.665 | 2.4426 | 657 | 0.2 | -167.7 | -115.1 | -115.1 | -108.3 |
| slow_hot | 2.480 | 2, 0.728 | 2.4821 | 554 | -11.1 | -134.3 | -115.1 | -115.0 | -109.8 |
| fast_cold | 2.402 | 2, 0.695 | 2.3972 | 474 | -20.4 | -127.3 | -122.2 | -121.0 | -113.0 |
| fast_cold | 2.4418 | 2, 0.783 | 2.4417 | 523 | -32.8 | -123.2 | -122.2 | -119.7 | -112.2 |
| fast_cold | 2.480 | 2, 0.850 | 2.4776 | 537 | -44.5 | -120.6 | -122.2 | -118.3 | -112.0 |
| fast_hot | 2.402 | 2, 0.751 | 2.4008 | 492 | 6.0 | -138.2 | -116.0 | -115.9 | -110.9 |
| fast_hot | 2.4418 | 2, 0.820 | 2.4408 | 643 | 3.9 | -141.9 | -116.0 | -115.9 | -108.5 |
| fast_hot | 2.480 | 2, 0.874 | 2.4780 | 704 | -5.6 | -138.9 | -116.0 | -115.9 | -107.7 |
| fast_hot_wcs | 2.402 | 1, 0.763 | 2.4010 | 518 | 6.9 | -138.1 | -116.0 | -116.0 | -110.4 |
| fast_hot_wcs | 2.4418 | 1, 0.830 | 2.4411 | 651 | 2.6 | -146.4 | -116.0 | -116.0 | -108.4 |
| fast_hot_wcs | 2.480 | 1, 0.884 | 2.4783 | 703 | -7.6 | -137.2 | -116.0 | -116.0 | -107.7 |
<!-- lowfreq: end -->

The radio's share: the noise on vtune and on vdd at 1 MHz that each add
1 dB to the chosen code's estimate, the pushing, and the closed form for
code 3 (pair γ from 2/3 to 1) beside the tail noise used.

<!-- radio: begin -->
From the CI run of commit 6d2b96b (fresh clone, empty HOME, 8 cores).

| Corner | Tail noise (pA/√Hz) | Closed form, code 3 (dBc/Hz) | Pushing (MHz/V) | vtune noise for 1 dB (nV/√Hz) | vdd noise for 1 dB (nV/√Hz) |
|---|---|---|---|---|---|
| tt | 26.8 | -114.7 to -114.1 | -501 | 1.35 | 1.63 |
| slow_cold | 24.8 | -116.9 to -116.4 | -478 | 1.08 | 1.17 |
| slow_hot | 24.4 | -111.5 to -110.8 | -572 | 1.94 | 2.22 |
| fast_cold | 29.8 | -117.7 to -117.3 | -433 | 1.07 | 1.29 |
| fast_hot | 28.9 | -112.5 to -111.8 | -513 | 1.78 | 2.23 |
| fast_hot_wcs | 25.7 | -111.8 to -111.1 | -526 | 1.75 | 2.17 |
<!-- radio: end -->

A 10 kohm resistor makes about 12.9 nV/√Hz of thermal noise, well above
these densities, so the noise that the radio's loop filter leaves on vtune
at 1 MHz offset must be held below them for the estimate to stand, and the
supply at the vdd pin must be held below the vdd density at 1 MHz.

### Tail current noise

![Tail current noise](tail_noise.png)

The `tail_noise` bench runs `.noise` of the tail current with the bias block
and the bench's reference as built, both tank nets held at vdd through one
ammeter, and prints the share of each group of sources at 1 MHz (row
tail_noise, at most 45 pA/√Hz). Without the filter (the release's 600 ohm and
0.3 pF) the same bench read 280 to 310 pA/√Hz over the corners, two thirds
of it from the reference and a third from the mirror (run on commit b66b33e's
bias, schematic, outside CI, the dashed curve in the plot).

<!-- tailnoise: begin -->
From the CI run of commit 6d2b96b (fresh clone, empty HOME, 8 cores).

| Corner | Total (pA/√Hz) | Reference | Mirror | Filter resistor | Tail | Other |
|---|---|---|---|---|---|---|
| tt | 26.9 | 2.1 | 1.5 | 12.6 | 23.2 | 4.3 |
| slow_cold | 24.8 | 1.2 | 0.9 | 9.5 | 22.4 | 4.7 |
| slow_hot | 24.4 | 1.7 | 1.1 | 9.6 | 21.9 | 4.6 |
| fast_cold | 29.8 | 2.5 | 2.6 | 16.8 | 23.9 | 4.4 |
| fast_hot | 28.9 | 3.6 | 3.0 | 16.4 | 22.9 | 4.3 |
| fast_hot_wcs | 25.7 | 1.8 | 2.1 | 10.6 | 22.9 | 4.3 |
<!-- tailnoise: end -->

## Device stress

The `stress` bench runs the whole circuit from enable (en rises at 1 ns)
through the fast charge and the envelope's growth to settled oscillation,
100 ns in all, in codes 0 and 3 at vtune 0.2 and 1.0 V, and takes the
largest voltage across each pair of terminals over the whole run, at the
corners where the rows are judged. Code 0 holds every bank switch off. The
rows hold 1.5 V, the maximum drain-source voltage that the header of the
kit's ngspice model library for the low-voltage MOS devices gives; the kit's
PSP parameters for sg13_lv set safe-operating limits of 1.6 V on every
terminal pair.

<!-- stress: begin -->
From the CI run of commit 6d2b96b (fresh clone, empty HOME, 8 cores).

| Terminals | slow_cold | fast_cold | fast_hot | Unit |
|---|---|---|---|---|
| Varactor gate to channel | 1.308 | 1.648 | 1.457 | V |
| Tank to vss (gate to body on the tank) | 1.596 | 1.851 | 1.660 | V |
| Pair gate to source | 1.130 | 1.104 | 0.779 | V |
| Pair gate to drain | 1.121 | 1.093 | 0.750 | V |
| Pair drain to source | 1.130 | 1.104 | 0.779 | V |
| Off bank switch, gate to drain | 1.232 | 1.449 | 1.322 | V |
| Off bank switch, gate to source | 1.233 | 1.448 | 1.322 | V |
| Off bank switch, drain to source | 0.942 | 0.891 | 0.612 | V |
| Envelope peak over its settled value | 0.956 | 1.071 | 1.092 | |
<!-- stress: end -->

The varactor's gate against its channel and the tank against vss stay above
1.5 V at fast_cold, and the tank also above the 1.6 V limit at both fast
corners. Both follow from the tank's common mode at vdd (1.32 V) plus half
the swing, which is largest at -40 C in code 0. The two rows carry
`out_of_reach` with three recorded attempts (`doc/failures.rst`, Varactor
oxide and tank against vss at fast_cold) and stay in `signoff/pending`.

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

The count is read three clk_ref cycles after the window closes in the fdiv
domain (the enable falls, passes the return synchronizer and is seen by the
read state), so the count bus is timed with a maximum delay of 93.75 ns into
the clk_ref domain, and only the two synchronizers' first flops carry false
paths. The counter goes through the kit's stock OpenROAD flow
(`flow/run.sh`) with timing at the slow and the fast corner and a 5% derate.

The `bandsel` bench runs the RTL in Icarus through ngspice's d_cosim around
the Verilog-A model, with the parameter sets that the model bench printed
in its runs of commit 26b5b29 at tt, slow_hot and fast_hot copied into it,
and a narrow set made from tt. Searches run with the product's window, W = 1024, at 2.400
and 2.4835 GHz on every set, where two counts are 1 MHz of VCO frequency, so
a code whose margin is within 1 MHz of the best is accepted. One more search
runs at 2.870 GHz (fdiv 179.4 MHz, 5740 counts) from an ideal source whose
code 0 reaches 2.88 GHz, the 180 MHz limit of fdiv (5760 counts), which
only a 13-bit count resolves. The mid-band
channel and seven fault cases (a stopped or stalled fdiv, no answer, an ack
stuck high or never released, a channel outside every code, a reset during
a search) run at W = 256, where two counts are 4 MHz.

## Model

The Verilog-A model `model/altank_vco.va` maps vtune and the code to the
static frequency and the fundamental differential swing. The tank is the
spiral pair's L in series with its loss R and its self-capacitance, against
the core's fixed capacitance, each code's bank capacitance, the varactor's
C-V averaged over the swing with a sin² weight (its first harmonic) and the
pair's capacitance against swing. The swing is the core's fundamental
current over the tank's parallel loss: the spiral's, the core's, each
code's bank, the varactor's AC conductance from its C-V sweep (a table at
0.1 V of gate to channel voltage, interpolated piecewise and averaged over
the swing), and what the large signal adds. Frequency and swing are
iterated to agreement.

The `model` bench fits it to the extracted core at each corner: the
spirals from AC, the varactor's C-V and conductance from an AC sweep of
vtune, the core's current and the pair's capacitance against swing from
drives across the tank at mid tune, and the large-signal loss and
capacitance from the core running free at every code at vtune 0.2 to 1.0 V
in 0.1 V steps, a table a code, linear between its levels. It then judges
the model against the core's own runs at 0.25, 0.45, 0.65, 0.85 and 0.95 V,
where nothing is fitted (rows model_agreement and model_amplitude), and
prints the errors at the fit levels apart.

<!-- model: begin -->
From the CI run of commit 6d2b96b (fresh clone, empty HOME, 8 cores).

| Corner | Grid: frequency error (%) | Grid: swing error (%) | Fit levels: frequency error (%) | Fit levels: swing error (%) | Smallest gain (MHz/V), code, vtune (V) |
|---|---|---|---|---|---|
| tt | 0.084 | 1.45 | 0.000 | 0.00 | 39.4, 3, 0.205 |
| slow_cold | 0.159 | 1.55 | 0.000 | 0.00 | -52.2, 2, 0.895 |
| slow_hot | 0.063 | 1.14 | 0.000 | 0.00 | 61.6, 3, 0.205 |
| fast_cold | 0.037 | 0.47 | 0.000 | 0.00 | 24.9, 3, 0.205 |
| fast_hot | 0.028 | 0.47 | 0.000 | 0.00 | 26.9, 3, 0.205 |
| fast_hot_wcs | 0.036 | 0.56 | 0.000 | 0.00 | 22.9, 3, 0.205 |
<!-- model: end -->

The model's smallest tuning gain (row model_gain) is negative only at
slow_cold: -52.2 MHz/V in code 2 near vtune 0.895 V, at 2.52 GHz, 37 MHz
above the band, and -3.4 MHz/V in code 3 at 0.895 V, at 2.398 GHz, 2 MHz
below it. In code 2 the core itself is flat: its own runs gave 2.52067 GHz
at both 0.85 and 0.875 V (doc/failures.rst, Model gain at slow_cold above
the band), because the swing grows as the varactor's loss falls and the
pair's capacitance rises with it. In code 3 the core rises at about
160 MHz/V there, and the dip is the model's error between fit points.
Within the band the model's smallest gain is 34 MHz/V at every corner. The
row carries `out_of_reach` and is printed as unmet. The frequency error at
the fit levels is zero by construction, since the tables are read from the
core's runs there; the grid columns are the model's true errors.

## Layout

![altank_core layout](altank_core.png)

The core is one Magic cell, 185 by 376 um, drawn by `layout/altank_core.tcl`
with the kit's device generators and wired by hand. It is mirror-symmetric
about its vertical axis, and the tank rails run on TopMetal2 to tankp and
tankn at the top edge. The middle bank unit is drawn mirrored, so that bit 1's
two units load the two tank nets alike, and the tail's six drops cross both
tank buses the same way. Bit 0 is a single unit and cannot be mirrored
against itself. The extracted capacitance of tankp and tankn to vss and every
other net, their mutual capacitance left out, differs by 0.33% of the smaller
(121.6 against 122.0 fF, row tank_balance of `signoff/core.toml`, at most 1%,
`tank_balance` bench on the extraction of commit 23683eb).

Each pair bus is fed at both rails from a TopMetal1 strip and each varactor
bus at its quarter points from a TopMetal2 bar, with via arrays at every
feed and along the tail path, and the foot's return runs on Metal5 to the
vtune decoupling plates. The bank's off-state divider runs as a zigzag at the right of the bank,
with its enable switch on its own substrate tie.

The extraction is capacitance only, so the current density was worked out by
hand on the drawn widths and cut counts (commit 23683eb) against the maximum
current densities of the "SG13G2 Process Specification" (section 2.15, 11
years at 105 C). The tank rail carries the circulating current of a 1 V peak
differential swing at 2.4 GHz on 3 nH (22.1 mA peak) and the DC of a 4.1 mA
tail (fast_cold). Each tank branch takes its share of the plan's differential
capacitance (pair 0.35 pF, varactor up to 0.50 pF, of 1.47 pF), and the
splits along buses and straps come from one-dimensional resistive models with
the specification's typical sheet and via resistances. The limits bound the
average current, and the rms current is held against them here, so the
margins (limit over rms) are conservative. At tt the tail path carries 0.59
times the figures below.

| Path | Layer | Width or cuts | DC (mA) | rms (mA) | Peak (mA) | Limit | Limit (mA) | Margin |
|---|---|---|---|---|---|---|---|---|
| Tank rail at the pin | TopMetal2 | 4.0 um | 2.05 | 15.76 | 24.15 | 16 mA/um | 64 | 4.1 |
| Pair bus, rail to its TopMetal1 strip | TopVia2 | 2 cuts | 2.05 | 4.73 | 9.38 | 10 mA/cut | 20 | 4.2 |
| Pair bus, strip to the far feed | TopMetal1 | 1.64 um | 0.97 | 2.23 | 4.43 | 15 mA/um | 24.6 | 11 |
| Pair bus feed (the larger of two) | TopVia1 | 6 cuts | 1.08 | 2.50 | 4.95 | 1.4 mA/cut | 8.4 | 3.4 |
| Pair bus feed | Via2 to Via4 | 18 cuts each | 1.08 | 2.50 | 4.95 | 0.4 mA/cut | 7.2 | 2.9 |
| Pair bus feed | Via1 | 14 cuts | 1.08 | 2.50 | 4.95 | 0.4 mA/cut | 5.6 | 2.2 |
| Pair bus within 15 um of a feed | Metal1 (under Metal2) | 1.0 um | 0.25 | 0.58 | 1.14 | 1 mA/um | 1.0 | 1.7 |
| Pair bus within 15 um of a feed | Metal2 | 1.0 um | 0.31 | 0.72 | 1.44 | 2 mA/um | 2.0 | 2.8 |
| Pair bus beyond 15 um | Metal1 | 1.0 um | 0.31 | 0.71 | 1.41 | 1 mA/um | 1.0 | 1.4 |
| Pair drain contacts | Cont | 3 a column, 50 columns | 0.01 | 0.03 | 0.06 | 0.3 mA/cut | 0.3 | 9.5 |
| Varactor bus feed (each of two) | TopVia2 | 2 cuts | 0 | 2.67 | 3.77 | 10 mA/cut | 20 | 7.5 |
| Varactor bus feed | TopVia1 | 10 cuts | 0 | 2.67 | 3.77 | 1.4 mA/cut | 14 | 5.3 |
| Varactor bus feed | Via2 to Via4 | 40 cuts each | 0 | 2.67 | 3.77 | 0.4 mA/cut | 16 | 6.0 |
| Varactor bus feed | Via1 | 14 cuts | 0 | 2.67 | 3.77 | 0.4 mA/cut | 5.6 | 2.1 |
| Varactor bus within 10 um of a feed | Metal1 (under Metal2) | 1.0 um | 0 | 0.59 | 0.84 | 1 mA/um | 1.0 | 1.7 |
| Varactor bus within 10 um of a feed | Metal2 | 1.0 um | 0 | 0.74 | 1.05 | 2 mA/um | 2.0 | 2.7 |
| Varactor bus beyond 10 um | Metal1 | 1.0 um | 0 | 0.58 | 0.81 | 1 mA/um | 1.0 | 1.7 |
| Pair sources to the strap | Via1 | 240 cuts | 0.02 | 0.02 | 0.02 | 0.4 mA/cut | 0.4 | 23 |
| Pair source strap, outer end | Metal2 | 0.8 um | 0.93 | 0.93 | 0.93 | 2 mA/um | 1.6 | 1.7 |
| Tail drop, outer (largest) | Via2 at the strap | 10 cuts | 0.76 | 0.76 | 0.76 | 0.4 mA/cut | 4.0 | 5.3 |
| Tail drop, outer | Metal3 | 2.0 um | 0.76 | 0.76 | 0.76 | 2 mA/um | 4.0 | 5.3 |
| Tail drop, outer | Via2 and Via1 at the tail bus | 10 cuts each | 0.76 | 0.76 | 0.76 | 0.4 mA/cut | 4.0 | 5.3 |
| Tail bus beside the outer drop | Metal1 | 1.0 um | 0.65 | 0.65 | 0.65 | 1 mA/um | 1.0 | 1.5 |
| Tail drain contacts | Cont | 11 a column, 24 columns | 0.02 | 0.02 | 0.02 | 0.3 mA/cut | 0.3 | 19 |
| Tail sources to the foot | Via1 | 5 a column, 26 columns | 0.03 | 0.03 | 0.03 | 0.4 mA/cut | 0.4 | 12 |
| Tail-to-foot strap at each foot | Metal2 | 2.0 um | 2.05 | 2.05 | 2.05 | 2 mA/um | 4.0 | 2.0 |
| Foot's vss return, each side | Via1 to Via4 | 76 cuts each | 2.05 | 2.05 | 2.05 | 0.4 mA/cut | 30.4 | 15 |
| Foot's vss return, each side | Metal5 | 9.0 um | 2.05 | 2.05 | 2.05 | 2 mA/um | 18 | 8.8 |

Every rms figure is within its limit. The peak exceeds the average limit in
one place, the Metal1 of the pair bus beyond 15 um of a feed (1.41 mA
against 1.0 mA), which carries it under Metal2 near the feeds.

## Exceptions and open items

Every item below stands in `signoff/pending`, which CI prints after each run.

| Item | Status |
|---|---|
| Varactor gate to channel (stress_varactor_gate) | out of reach, unmet: 1.648 V at fast_cold from enable, above the 1.5 V rating, because the gate sits on the tank at vdd plus half the swing while the channel sits at vtune 0.2 V; three attempts in doc/failures.rst |
| Tank to vss (stress_varactor_body) | out of reach, unmet: the tank peaks 1.851 V against vss at fast_cold from enable, the gate-to-body voltage of every gate on the tank, because the spiral's centre tap is vdd; three attempts in doc/failures.rst |
| Model's tuning gain (model_gain) | out of reach, unmet: -52.2 MHz/V at slow_cold in code 2 near vtune 0.895 V, 37 MHz above the band, where the core's own gain is zero, and -3.4 MHz/V in code 3 at 0.895 V, 2 MHz below the band; four attempts in doc/failures.rst |
| Tail within 3% by 60 ns (bias_settle) | unmet at tt, fast_hot_wcs and the slow corners: the fast charge's landing error follows the supply and the bypass settles it with a time constant of about 110 ns; six attempts in doc/failures.rst |
| Landing of the fast charge (bias_landing, bias_landing_low, bias_landing_mismatch) | unmet: about 6% low at 1.08 V, 2% high at tt and 9 to 11% high at 1.32 V, and every mismatch sample at tt 0.4 to 3.1% high; six attempts in doc/failures.rst |
| Static tail that follows the tank's loss (design review R40) | not built; the swing still spreads over corners and codes |
| Lower, flatter tuning gain (design review R42) | not built; the tuning gain and its noise allowance are given per channel |
| Fill of the counter's layout (bandsel_fill) | not built; the kit's density and coverage rules are left to the chip and counted apart from the counter's violations |

The two stress rows and model_gain carry `out_of_reach` in
`signoff/altank.toml`, each naming the records of three attempts in
`doc/attempts`. The bias rows stand in `signoff/pending` with the attempts
kept in `doc/failures.rst`. The whole-circuit configuration therefore ends
`SIGNOFF OPEN` and prints these rows as unmet with their figures; no other
row is waived.
The phase noise is an estimate, labelled so in its bench's output, and not a
simulated phase noise.
