"""Peak device voltages from the stress bench, over the run from enable and a settled run."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from altank import read_wrdata

POINTS = {
    "code0_tune0.2": (0, 0.2),
    "code0_tune1.0": (0, 1.0),
    "code3_tune0.2": (3, 0.2),
    "code3_tune1.0": (3, 1.0),
}
NETS = ["tankp", "tankn", "tune", "tail", "switch_a", "switch_b", "switch_gate", "vbt"]
SLICES = 4
SETTLED = 0.01
SETTLED_FROM = 30e-9

# en rises at 1 ns; the first femtoseconds after the .ic release are a
# numerical kick of the whole tank (2.3 V at fast_cold) that no enable makes
T_ENABLE = 1e-9
MIN_SWING = 0.1


def settled_swing(t, vdiff):
    """Peak differential swing, after checking that it is flat across the window."""
    peaks = [np.max(np.abs(part)) for part in np.array_split(vdiff, SLICES)]
    if min(peaks) < MIN_SWING:
        raise ValueError(f"no oscillation in the window (peaks {peaks})")
    if (max(peaks) - min(peaks)) / max(peaks) > SETTLED:
        raise ValueError(f"swing not settled: slice peaks {peaks}")
    return max(peaks)


def peaks(v, code):
    """Largest voltage across each pair of terminals, in V."""
    tank = (v["tankp"], v["tankn"])
    figures = {
        # gate to source/drain, which is the channel once inverted
        "varactor_gate_v": max(np.max(np.abs(g - v["tune"])) for g in tank),
        # the pair and buffer gates sit on the same nets over the same body
        "varactor_gate_body_v": max(np.max(np.abs(g)) for g in tank),
        "pair_vgs_v": max(np.max(np.abs(g - v["tail"])) for g in tank),
        "pair_vgd_v": np.max(np.abs(v["tankp"] - v["tankn"])),
        # equal to pair_vgs_v, since each gate is the other device's drain
        "pair_vds_v": max(np.max(np.abs(d - v["tail"])) for d in tank),
    }
    if code == 0:
        figures["switch_vgd_v"] = np.max(np.abs(v["switch_gate"] - v["switch_a"]))
        figures["switch_vgs_v"] = np.max(np.abs(v["switch_gate"] - v["switch_b"]))
        figures["switch_vds_v"] = np.max(np.abs(v["switch_a"] - v["switch_b"]))
    return figures


run_dir = os.environ.get("SIGNOFF_DIR", ".")
table = {}
settled_table = {}
overshoot = {}
for point, (code, tune) in POINTS.items():
    data = read_wrdata(os.path.join(run_dir, f"stress_{point}.dat"), NETS)
    data = {net: values[data["time"] >= T_ENABLE] for net, values in data.items()}
    settled = read_wrdata(os.path.join(run_dir, f"stress_{point}_settled.dat"), NETS)
    late = settled["time"] >= SETTLED_FROM
    try:
        swing = settled_swing(settled["time"][late], (settled["tankp"] - settled["tankn"])[late])
    except ValueError as error:
        sys.exit(f"{point}, settled run: {error}")
    settled_table[point] = peaks({net: settled[net][late] for net in NETS}, code)
    from_enable = peaks(data, code)
    table[point] = (swing, {name: max(value, settled_table[point][name])
                            for name, value in from_enable.items()})
    vdiff = np.abs(data["tankp"] - data["tankn"])
    vbt_final = np.mean(settled["vbt"][late])
    overshoot[point] = (np.max(vdiff) / swing, np.max(data["vbt"]), vbt_final)

# per-point breakdown, no figures on these lines: peaks from enable or
# settled, then the settled run's alone, and the overshoot of the run from
# enable over the settled swing
names = ["varactor_gate_v", "varactor_gate_body_v", "pair_vgs_v", "pair_vgd_v",
         "pair_vds_v", "switch_vgd_v", "switch_vgs_v", "switch_vds_v"]
print("either run     swing  " + "  ".join(name.removesuffix("_v") for name in names))
for point, (swing, figures) in table.items():
    cells = [f"{figures[name]:.4f}" if name in figures else "-" for name in names]
    print(f"{point:14s} {swing:.4f} " + "  ".join(cells))
print("settled        swing  " + "  ".join(name.removesuffix("_v") for name in names))
for point, figures in settled_table.items():
    cells = [f"{figures[name]:.4f}" if name in figures else "-" for name in names]
    print(f"{point:14s} {table[point][0]:.4f} " + "  ".join(cells))
print("point          peak/settled swing  vbt peak  vbt settled")
for point, (ratio, vbt_peak, vbt_final) in overshoot.items():
    print(f"{point:14s} {ratio:.4f}              {vbt_peak:.4f}    {vbt_final:.4f}")

worst = {}
for name in names:
    point, value = max(((point, figures[name]) for point, (_, figures) in table.items()
                        if name in figures), key=lambda item: item[1])
    worst[name] = value
    print(f"{name} = {value:.4f}")
    print(f"  worst at {point}")
print(f"stress_peak_v = {max(worst.values()):.4f}")
print(f"envelope_overshoot = {max(ratio for ratio, _, _ in overshoot.values()):.4f}")
print(f"vbt_overshoot_mv = {max((peak - final) * 1e3 for _, peak, final in overshoot.values()):.2f}")
