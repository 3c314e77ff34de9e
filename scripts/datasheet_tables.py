"""Writes the datasheet's per-corner tables from the figures that one sign-off run printed.

usage: python3 scripts/datasheet_tables.py ALTANK_RUN "RUN NAME"
ALTANK_RUN is build/signoff/altank of one run. Each table replaces the text
between its markers in doc/datasheet.md, such as <!-- stress: begin --> and
<!-- stress: end -->.
"""
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from altank import read_wrdata  # noqa: E402
from altank.model import tuning_gains  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot", "fast_hot_wcs"]
VDD = {"tt": 1.2, "slow_cold": 1.08, "slow_hot": 1.08, "fast_cold": 1.32, "fast_hot": 1.32,
       "fast_hot_wcs": 1.32}
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
DATASHEET = Path("doc/datasheet.md")
CHANNEL_HZ = 2.4418e9
OFFSET_HZ = 1e6
CHANNELS = [("2402", "2.402"), ("2442", "2.4418"), ("2480", "2.480")]
TEMP_C = {"tt": 27, "slow_cold": -40, "slow_hot": 85, "fast_cold": -40, "fast_hot": 85,
          "fast_hot_wcs": 85}
# the benches' loop filter: 10 kohm into the core's vtune decoupling (8 cap_cmim of 43 um)
LOOP_FILTER_OHM = 10e3
VTUNE_DECOUPLING_F = 22e-12
BOLTZMANN = 1.380649e-23
STRESS = [
    ("varactor_gate_v", "Varactor gate to channel"),
    ("varactor_gate_body_v", "Tank to vss (gate to body on the tank)"),
    ("pair_vgs_v", "Pair gate to source"),
    ("pair_vgd_v", "Pair gate to drain"),
    ("pair_vds_v", "Pair drain to source"),
    ("switch_vgd_v", "Off bank switch, gate to drain"),
    ("switch_vgs_v", "Off bank switch, gate to source"),
    ("switch_vds_v", "Off bank switch, drain to source"),
]


class RunError(Exception):
    pass


def figures(run, bench, corner):
    """Every 'name = number' line that a bench printed at a corner."""
    folder = run / "spec" / bench / corner
    # a deck bench writes run.log and post.log, a command bench command.log
    logs = [folder / name for name in ("run.log", "post.log", "command.log")
            if (folder / name).is_file()]
    if not logs:
        raise RunError(f"no log of bench {bench} at {corner} in {folder}")
    found = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def need(values, name, where):
    if name not in values:
        raise RunError(f"{where} printed no {name}")
    return values[name]


def corners_run(run, bench):
    folder = run / "spec" / bench
    return [corner for corner in CORNERS if (folder / corner).is_dir()]


def stress_table(run):
    corners = corners_run(run, "stress")
    if not corners:
        raise RunError("the stress bench ran at no corner")
    values = {corner: figures(run, "stress", corner) for corner in corners}
    lines = ["| Terminals | " + " | ".join(corners) + " | Unit |",
             "|---|" + "---|" * (len(corners) + 1)]
    for name, label in STRESS:
        cells = [f"{need(values[corner], name, f'stress at {corner}'):.3f}" for corner in corners]
        lines.append(f"| {label} | " + " | ".join(cells) + " | V |")
    cells = [f"{need(values[corner], 'envelope_overshoot', f'stress at {corner}'):.3f}"
             for corner in corners]
    lines.append("| Envelope peak over its settled value | " + " | ".join(cells) + " | |")
    return lines


def fom_dbc(pn_dbc, power_w):
    return -pn_dbc + 20 * math.log10(CHANNEL_HZ / OFFSET_HZ) - 10 * math.log10(power_w / 1e-3)


def pnoise_table(run):
    lines = ["| Corner | Estimate (dBc/Hz) | Where (code, vtune) | Balanced point (dBc/Hz) "
             "| Tail current (mA) | Figure of merit (dBc/Hz) | Chosen code, vtune | "
             "Tuning gain (MHz/V) | vtune noise for 1 dB (nV/√Hz) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in corners_run(run, "pnoise"):
        noise = figures(run, "pnoise", corner)
        bias = figures(run, "bias", corner)
        where = f"pnoise at {corner}"
        pn = need(noise, "pn_1mhz_dbc", where)
        tail = need(bias, "itail_ma", f"bias at {corner}")
        fom = fom_dbc(pn, VDD[corner] * tail * 1e-3)
        lines.append(
            f"| {corner} | {pn:.1f} | {need(noise, 'pn_worst_code', where):.0f}, "
            f"{need(noise, 'pn_worst_vtune_v', where):.2f} V | "
            f"{need(noise, 'pn_balanced_1mhz_dbc', where):.1f} | {tail:.3f} | {fom:.1f} | "
            f"{need(noise, 'chosen_code', where):.0f}, {need(noise, 'chosen_vtune_v', where):.3f} V | "
            f"{need(noise, 'tuning_gain_mhz_per_v', where):.0f} | "
            f"{need(noise, 'vtune_noise_nv_rthz', where):.2f} |")
    return lines


def current_table(run):
    lines = ["| Corner | Tail, core (mA) | Buffer (mA) | Bias and reference (mA) | "
             "Power-down, whole circuit (uA) |", "|---|---|---|---|---|"]
    for corner in corners_run(run, "bias"):
        bias = figures(run, "bias", corner)
        where = f"bias at {corner}"
        lines.append(f"| {corner} | {need(bias, 'itail_ma', where):.3f} | "
                     f"{need(bias, 'ibuffer_ma', where):.3f} | "
                     f"{need(bias, 'ienabled_ua', where) / 1e3:.3f} | "
                     + (f"{figures(run, 'supply', corner)['ipd_ua']:.3f} |"
                        if (run / "spec" / "supply" / corner).is_dir() else " |"))
    return lines


def fm_dbc(gain_hz_per_unit, density, offset_hz=OFFSET_HZ):
    """Narrowband FM from a noise density through a gain, L = 10 log10((K n / fm)^2 / 2)."""
    return 10 * math.log10((gain_hz_per_unit * density / offset_hz) ** 2 / 2)


def loop_filter_density(corner):
    """Thermal noise of the benches' 10 kohm on vtune at 1 MHz, behind the core's decoupling."""
    four_ktr = 4 * BOLTZMANN * (TEMP_C[corner] + 273.15) * LOOP_FILTER_OHM
    pole = 2 * math.pi * OFFSET_HZ * LOOP_FILTER_OHM * VTUNE_DECOUPLING_F
    return math.sqrt(four_ktr / (1 + pole ** 2))


def lowfreq_table(run):
    lines = ["| Corner | Channel (GHz) | Code, vtune (V) | f (GHz) | Tuning gain (MHz/V) | "
             "Tail gain (MHz/mA) | Tail term (dBc/Hz) | Estimate (dBc/Hz) | Sum (dBc/Hz) | "
             "10 kohm loop filter (dBc/Hz) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in corners_run(run, "pnoise"):
        noise = figures(run, "pnoise", corner)
        where = f"pnoise at {corner}"
        code = need(noise, "chosen_code", where)
        estimate = need(noise, f"pn_code{code:.0f}_dbc", where)
        for key, label in CHANNELS:
            gain = need(noise, f"ch{key}_gain_mhz_per_v", where)
            loop = fm_dbc(gain * 1e6, loop_filter_density(corner))
            lines.append(
                f"| {corner} | {label} | {code:.0f}, {need(noise, f'ch{key}_vtune_v', where):.3f} | "
                f"{need(noise, f'ch{key}_f_ghz', where):.4f} | {gain:.0f} | "
                f"{need(noise, f'ch{key}_ki_mhz_per_ma', where):.1f} | "
                f"{need(noise, f'ch{key}_tail_dbc', where):.1f} | {estimate:.1f} | "
                f"{need(noise, f'ch{key}_pn_with_tail_dbc', where):.1f} | {loop:.1f} |")
    return lines


def radio_table(run):
    lines = ["| Corner | Tail noise (pA/√Hz) | Closed form, code 3 (dBc/Hz) | Pushing (MHz/V) | "
             "vtune noise for 1 dB (nV/√Hz) | vdd noise for 1 dB (nV/√Hz) |",
             "|---|---|---|---|---|---|"]
    for corner in corners_run(run, "pnoise"):
        noise = figures(run, "pnoise", corner)
        where = f"pnoise at {corner}"
        lines.append(
            f"| {corner} | {need(noise, 'itail_noise_pa', where):.1f} | "
            f"{need(noise, 'pn_closed_code3_gamma0p67_dbc', where):.1f} to "
            f"{need(noise, 'pn_closed_code3_gamma1_dbc', where):.1f} | "
            f"{need(noise, 'pushing_mhz_per_v', where):.0f} | "
            f"{need(noise, 'vtune_noise_nv_rthz', where):.2f} | "
            f"{need(noise, 'vdd_noise_nv_rthz', where):.2f} |")
    return lines


def tailnoise_table(run):
    lines = ["| Corner | Total (pA/√Hz) | Reference | Mirror | Filter resistor | Tail | Other |",
             "|---|---|---|---|---|---|---|"]
    for corner in corners_run(run, "tail_noise"):
        values = figures(run, "tail_noise", corner)
        where = f"tail_noise at {corner}"
        cells = [f"{need(values, name + '_pa', where):.1f}"
                 for name in ("reference", "mirror", "filter_resistor", "tail", "other")]
        lines.append(f"| {corner} | {need(values, 'itail_noise_pa', where):.1f} | "
                     + " | ".join(cells) + " |")
    return lines


def bias_table(run):
    lines = ["| Corner | One-shot (ns) | Landing (%) | 40% (ns) | Within 3% (ns) | "
             "Bypass (ns) | At 1 us (%) | At 10 us (%) | Offset at 1 us (MHz) | "
             "Offset at 10 us (MHz) | Leakage shift (%) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in corners_run(run, "bias"):
        bias = figures(run, "bias", corner)
        where = f"bias at {corner}"
        settle = (f"{bias['settle_tail_ns']:.1f}" if "settle_tail_ns" in bias
                  else "not within 380 ns")
        tail_ma = need(bias, "itail_ma", where)
        offsets = ["", ""]
        if (run / "spec" / "pnoise" / corner).is_dir():
            gain = need(figures(run, "pnoise", corner), "ch2442_ki_mhz_per_ma", f"pnoise at {corner}")
            offsets = [f"{need(bias, name, where) / 100 * tail_ma * gain:+.2f}"
                       for name in ("tail_1us_pct", "tail_10us_pct")]
        lines.append(
            f"| {corner} | {need(bias, 'oneshot_ns', where):.1f} | "
            f"{need(bias, 'land_pct', where):+.1f} | {need(bias, 't40_ns', where):.1f} | "
            f"{settle} | {need(bias, 'bypass_ns', where):.0f} | "
            f"{need(bias, 'tail_1us_pct', where):+.2f} | {need(bias, 'tail_10us_pct', where):+.2f} | "
            f"{offsets[0]} | {offsets[1]} | {need(bias, 'leak_pct', where):+.2f} |")
    return lines


def toggle_table(run):
    lines = ["| Corner | Settled swing (mV) | en low 5 ns | en low 20 ns | en low 50 ns |",
             "|---|---|---|---|---|"]
    for corner in corners_run(run, "toggle"):
        values = figures(run, "toggle", corner)
        where = f"toggle at {corner}"
        cells = []
        for off in (5, 20, 50):
            name = f"t90_off{off}_ns"
            cells.append(f"{values[name]:.1f} ns, vbt {need(values, f'vbt_reenable_off{off}_mv', where):.0f} mV"
                         if name in values else "no t90 within 200 ns")
        lines.append(f"| {corner} | {need(values, 'swing_mv', where):.0f} | " + " | ".join(cells) + " |")
    return lines


def tuning_gain(run, corner, code):
    """Smallest and largest slope of the model's tuning curve, in MHz/V."""
    data = read_wrdata(run / "spec" / "model" / corner / f"model_{code}", ["v(freq)"])
    _, slope = tuning_gains(data["v-sweep"], data["v(freq)"] * 1e3)
    return float(np.min(slope)), float(np.max(slope))


def gain_table(run):
    corners = corners_run(run, "model")
    lines = ["| Code | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for code in range(4):
        cells = []
        for corner in corners:
            low, high = tuning_gain(run, corner, code)
            cells.append(f"{low:.0f} to {high:.0f}")
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    return lines


def startup_table(run):
    lines = ["| Corner | t90 (ns) | Settled swing (mV) | Smallest seed (uV) | "
             "vdd pin deviation after enable (mV) |", "|---|---|---|---|---|"]
    for corner in corners_run(run, "startup"):
        values = figures(run, "startup", corner)
        where = f"startup at {corner}"
        lines.append(f"| {corner} | {need(values, 't90_ns', where):.1f} | "
                     f"{need(values, 'swing_mv', where):.0f} | "
                     f"{need(values, 'min_seed_uv', where):.3g} | "
                     f"{need(values, 'vdd_deviation_mv', where):.2f} |")
    return lines


SUPPLY = [
    ("swing", "vdd_ripple_mv", "Peak ripple at the vdd pin, settled (row supply_ripple, limit 10)", "mV", "{:.2f}"),
    ("startup", "vdd_deviation_mv", "Largest deviation of the vdd pin from the supply after enable", "mV", "{:.2f}"),
    ("supply_z", "f_res_ghz", "Resonance of the package with the decoupling (row supply_resonance)", "GHz", "{:.3f}"),
    ("supply_z", "z_res_ohm", "Pin impedance at that resonance", "ohm", "{:.1f}"),
    ("supply_z", "z_f0_ohm", "Pin impedance at 2.4418 GHz", "ohm", "{:.2f}"),
    ("supply_z", "z_2f0_ohm", "Pin impedance at 4.8836 GHz", "ohm", "{:.2f}"),
]


def supply_table(run):
    corners = [corner for corner in corners_run(run, "swing")
               if all((run / "spec" / bench / corner).is_dir() for bench, *_ in SUPPLY)]
    lines = ["| Figure | " + " | ".join(corners) + " | Unit |", "|---|" + "---|" * (len(corners) + 1)]
    for bench, name, label, unit, form in SUPPLY:
        cells = [form.format(need(figures(run, bench, corner), name, f"{bench} at {corner}"))
                 for corner in corners]
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {unit} |")
    return lines


FIT_LINE = re.compile(r"^# at the fit points the worst errors are ([0-9.]+)% in frequency "
                      r"and ([0-9.]+)% in swing$")


def model_table(run):
    """The model's errors on the grid and at its fit levels, and its smallest gain."""
    lines = ["| Corner | Grid: frequency error (%) | Grid: swing error (%) | "
             "Fit levels: frequency error (%) | Fit levels: swing error (%) | "
             "Smallest gain (MHz/V), code, vtune (V) |", "|---|---|---|---|---|---|"]
    for corner in corners_run(run, "model"):
        values = figures(run, "model", corner)
        where = f"model at {corner}"
        log = run / "spec" / "model" / corner / "command.log"
        fit = [FIT_LINE.match(line) for line in log.read_text(errors="replace").splitlines()]
        fit = [match for match in fit if match]
        if len(fit) != 1:
            raise RunError(f"{where} printed {len(fit)} lines of errors at the fit points")
        lines.append(f"| {corner} | {need(values, 'f_err_pct', where):.3f} | "
                     f"{need(values, 'amp_err_pct', where):.2f} | {float(fit[0].group(1)):.3f} | "
                     f"{float(fit[0].group(2)):.2f} | "
                     f"{need(values, 'model_min_gain_mhz_v', where):.1f}, "
                     f"{need(values, 'model_min_gain_code', where):.0f}, "
                     f"{need(values, 'model_min_gain_vtune_v', where):.3f} |")
    return lines


TABLES = {"model": model_table, "stress": stress_table, "supply": supply_table,
          "pnoise": pnoise_table, "currents": current_table, "gain": gain_table,
          "startup": startup_table, "lowfreq": lowfreq_table, "radio": radio_table,
          "tailnoise": tailnoise_table, "bias": bias_table, "toggle": toggle_table}


def main(run, run_name):
    run = Path(run)
    text = DATASHEET.read_text()
    for name, make in TABLES.items():
        begin, end = f"<!-- {name}: begin -->", f"<!-- {name}: end -->"
        pattern = re.compile(re.escape(begin) + ".*?" + re.escape(end), re.S)
        if not pattern.search(text):
            raise RunError(f"{DATASHEET} has no {name} markers")
        block = "\n".join([f"From {run_name}.", ""] + make(run))
        text = pattern.sub(lambda _: f"{begin}\n{block}\n{end}", text)
    DATASHEET.write_text(text)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    try:
        main(*sys.argv[1:])
    except RunError as error:
        sys.exit(f"datasheet_tables: {error}")
