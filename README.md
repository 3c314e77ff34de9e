# Altank

Altank is a 2.4 GHz LC VCO hard block on IHP SG13G2 for a duty-cycled
low-power radio. It covers 2.400 to 2.4835 GHz with no gap at every corner from
a 1.2 V supply (1.08 to 1.32 V, -40 to 85 C) and reaches settled swing well
within 200 ns of enable. An NMOS cross-coupled pair drives a centre-tapped
tank of two lumped spiral models. A 2-bit binary bank of cap_cmim with sg13_lv
switches picks the band, and an inversion-mode NMOS varactor tunes between the
codes. The tail is mirrored from the radio's 50 uA reference, and a fast-charge
path from a boosted replica diode brings it to its final current within about
60 ns of enable. A CML buffer drives the input of the radio's divider.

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
| vdd, vss | supply | 1.2 V nominal | the spiral centre tap is on vdd |
| en | in | CMOS | 1 runs, 0 powers down |
| iref | in | 50 uA into the pin | from the radio's bias block, which turns it off with en |
| vtune | in | 0.2 to 1.0 V | varactor control, from the loop filter |
| b1, b0 | in | CMOS | band code, 0 has the fewest capacitors (highest frequency) |
| outp, outn | out | CML | buffered differential output |

## Results

RESULTS_TABLE

## Building and testing

The project needs the machine's `signoff` command, its sign-off tool, beside
ngspice, xschem and the IHP SG13G2 PDK under `$PDK_ROOT`. Python 3 with numpy,
scipy and pytest runs the measurement package.

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaf cells and runs the whole-circuit bench at tt |
| `make check` | the test command: pytest, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list, `signoff/pending`,
which also lists every part of the specification not built yet.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells (altank_pair, altank_varactor, altank_bank, altank_bias, altank_buffer); `draw_bank.sh` and `draw_bias.py` typed out the bank and bias schematics |
| `spice/` | hand-written levels above the leaf cells (`altank_core.spice`, `altank.spice`) and the spiral model |
| `benches/` | ngspice benches, their post scripts and bench elements (reference, divider load) |
| `altank/` | measurement package (frequency, envelope, coverage, worst case, phase-noise estimate) |
| `signoff/` | `altank.toml`, the locked `altank.limits.toml`, and `pending` |
| `tests/` | pytest, `cases/` for inputs written here, `faults/` for planted-bug patches |
| `doc/` | `design_review.rst`, `failures.rst` |
