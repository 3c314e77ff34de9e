"""Model bench: fits the Verilog-A model to the extracted core and compares it."""
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from altank import frequency, read_wrdata  # noqa: E402
from altank.model import (conductance_table, cv_fit, pair_capacitance, phasor,  # noqa: E402
                          resonance, settled_swing, smallest_gain, spiral_conductance, spiral_fit,
                          swing_average, tank_capacitance, varactor_first_harmonic,
                          worst_error_pct)
from altank.tuning import band_margin_mhz, overlap_pct, range_pct  # noqa: E402

HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
RUN_DIR = Path(os.environ["SIGNOFF_DIR"])
VDD = float(os.environ["SIGNOFF_VDD"])
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OSDI = ROOT / "build" / "model" / "altank_vco.osdi"

CODES = (0, 1, 2, 3)
MID_LEVEL = 0.6

# the core runs free at every code at these tune levels, which the model's
# large-signal tables take, and at a grid between them where nothing is
# fitted and the model is judged
FIT_LEVELS = tuple(round(0.2 + 0.1 * step, 3) for step in range(9))
GRID = (0.25, 0.45, 0.65, 0.85, 0.95)

# varactor sweep wide enough to hold the gate's swing about vdd at both tune ends
CV_LEVELS = np.round(np.arange(-0.35, 1.651, 0.05), 3)
F_AC = 2.44e9

# conductance table against gate to channel voltage, as the model declares it
TABLE_POINTS = 21
TABLE_STEP = 0.1

# drives at mid tune span the swings of every code and corner; they give
# the core's fundamental current and the pair's capacitance against swing.
# Drives 0.1 V apart (nine) moved the model's smallest gain at slow_cold
# from -52.2 to -48.9 MHz/V and cost a minute a corner (doc/failures.rst)
DRIVES = (0.4, 0.6, 0.8, 1.0, 1.2)
REACH = 0.5
DRIVE_SETTLE = 3e-9
DRIVE_CYCLES = 10

# free-running core, kicked with 0.5 V across the tank and read over 42
# cycles once the envelope is within about 1% of its final value (12 ns at
# tt); a kick at the model's swing stalled the step at slow_cold
RUN_SETTLE = 12e-9
RUN_CYCLES = 42

# the dc sweep of the model, fine enough for its smallest tuning gain
SWEEP_STEP = 0.01

FIXTURE = f"""
.include {ROOT / 'benches' / 'core_fixture.spice'}

xdut tankp tankn iref en vtune b1 b0 vdd 0 altank_core
xbuffer tankp tankn outp outn iref en vdd 0 altank_buffer
xload outp outn vdd 0 altank_divider_load
"""


def deck(name, params, body, with_core=True):
    lines = [f"Altank model bench: {name}", f".include {HEADER}"]
    if with_core:
        lines += [f".include {NETLIST}",
                  f".include {ROOT / 'benches' / 'reference.spice'}",
                  f".include {ROOT / 'benches' / 'divider_load.spice'}",
                  f".include {ROOT / 'build' / 'xschem' / 'altank_buffer.spice'}"]
    lines += [".param " + " ".join(f"{key}={value}" for key, value in params.items())]
    lines += [FIXTURE if with_core else "", body, ".end", ""]
    return "\n".join(lines)


def simulate(name, text):
    path = RUN_DIR / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=RUN_DIR, capture_output=True,
                            text=True, timeout=1800)
    log = result.stdout + result.stderr
    (RUN_DIR / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines()
              if re.search(r"\berror\b|timestep too small|singular matrix", line, re.I)]
    if result.returncode != 0 or failed:
        sys.exit(f"{name}: ngspice failed (exit {result.returncode}): "
                 + "; ".join(failed[:3]))
    return log


def echoed(log, tag):
    """Rows of numbers that a deck echoed after tag."""
    rows = [line.split()[1:] for line in log.splitlines() if line.startswith(tag + " ")]
    if not rows:
        sys.exit(f"no '{tag}' lines in the ngspice output")
    return [[float(field) for field in row] for row in rows]


def spice_init():
    lines = ["set num_threads=1"]
    for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        lines.append(f"osdi '{PDK / 'libs.tech' / 'ngspice' / 'osdi' / (model + '.osdi')}'")
    (RUN_DIR / ".spiceinit").write_text("\n".join(lines) + "\n")


def spiral():
    """The spiral pair's differential admittance over the band."""
    body = """
vdd vdd 0 {vdd}
vdrvp tankp 0 dc {vdd} ac 0.5
vdrvn tankn 0 dc {vdd} ac 0.5 180
xspiralp tankp vdd 0 altank_spiral
xspiraln tankn vdd 0 altank_spiral
.control
ac lin 21 2.0g 3.0g
let y = (i(vdrvn) - i(vdrvp)) / 2
let f = frequency
let yr = real(y)
let yi = imag(y)
set wr_singlescale
set wr_vecnames
wrdata spiral yr yi
.endc
"""
    simulate("spiral", deck("spiral", {"code": 0, "level": 0.6}, body, with_core=False))
    data = read_wrdata(RUN_DIR / "spiral", ["yr", "yi"])
    return spiral_fit(data["frequency"], data["yr"] + 1j * data["yi"])


def small_signal():
    """The core's differential admittance against vtune (code 0) and per code."""
    measure = ("  ac lin 1 {f:g} {f:g}\n"
               "  let y = (i(vdrvn) - i(vdrvp)) / 2\n"
               "  let c = imag(y) / (2 * pi * {f:g})\n"
               "  let g = real(y)\n").format(f=F_AC)
    points = "\n".join(f"  alterparam level = {level}\n  reset\n{measure}"
                       f"  echo \"cv {level} $&c $&g\"" for level in CV_LEVELS)
    codes = "\n".join(f"  alterparam level = {MID_LEVEL}\n  alterparam code = {code}\n  reset\n"
                      f"{measure}  echo \"bank {code} $&c $&g\"" for code in CODES)
    body = f"""
vdrvp tankp 0 dc {{vdd}} ac 0.5
vdrvn tankn 0 dc {{vdd}} ac 0.5 180
.options klu=0
.control
{points}
{codes}
.endc
"""
    log = simulate("small_signal", deck("small signal", {"code": 0, "level": MID_LEVEL}, body))
    cv = np.array(echoed(log, "cv"))
    bank = {int(code): (c, g) for code, c, g in echoed(log, "bank")}
    return cv, bank


def in_parallel(jobs):
    """Runs the (name, text) decks two at a time and returns their logs in order."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(lambda job: simulate(*job), jobs))


def halves(items):
    return [items[0::2], items[1::2]]


def drives(name, runs):
    """The core driven across the tank, each run a (code, vtune, amplitude, frequency)."""
    def text(part, indexed):
        steps = "\n".join(
            f"  alterparam code = {code}\n  alterparam level = {level}\n"
            f"  alterparam amp = {amplitude:.4f}\n  alterparam fdrive = {freq:.6g}\n  reset\n"
            f"  tran 4p {DRIVE_SETTLE + DRIVE_CYCLES / freq + 0.1e-9:.6g}\n"
            f"  wrdata {name}_{index} v(tankp) v(tankn) i(vcorep) i(vcoren)"
            for index, (code, level, amplitude, freq) in indexed)
        body = f"""
* the drive is across the tank with the spirals in place, so that the
* common mode moves as it does in oscillation; a drive from vdd on each
* side held it still and gave 8% more fundamental current than the core
* gives when it oscillates
vdrive drivep driven dc 0 sin(0 {{amp}} {{fdrive}})
xspiralp drivep vdd 0 altank_spiral
xspiraln driven vdd 0 altank_spiral
vcorep drivep tankp 0
vcoren driven tankn 0
.options method=gear reltol=1e-4
.save v(tankp) v(tankn) i(vcorep) i(vcoren)
.control
set wr_singlescale
set wr_vecnames
{steps}
.endc
"""
        return (f"{name}_{part}", deck(name, {"code": 0, "level": MID_LEVEL, "amp": 0.5,
                                              "fdrive": 2.44e9}, body))

    in_parallel([text(part, indexed)
                 for part, indexed in enumerate(halves(list(enumerate(runs)))) if indexed])
    results = []
    for index, (code, level, amplitude, freq) in enumerate(runs):
        data = read_wrdata(RUN_DIR / f"{name}_{index}",
                           ["v(tankp)", "v(tankn)", "i(vcorep)", "i(vcoren)"])
        time = data["time"]
        voltage = phasor(time, data["v(tankp)"] - data["v(tankn)"], freq, DRIVE_SETTLE,
                         DRIVE_CYCLES)
        current = phasor(time, (data["i(vcorep)"] - data["i(vcoren)"]) / 2, freq, DRIVE_SETTLE,
                         DRIVE_CYCLES)
        # the current into the core, in phase and in quadrature with its voltage
        current = current * abs(voltage) / voltage
        results.append((abs(voltage), current.real,
                        current.imag / (2 * math.pi * freq * abs(voltage))))
    return results


def balance(runs, results, l_tank, r_series, c_par):
    """Settled swing, capacitance and net current of each (code, vtune) from its drives."""
    cases = {}
    for key in dict.fromkeys((code, level) for code, level, _, _ in runs):
        rows = [result for run, result in zip(runs, results) if run[:2] == key]
        amplitudes, in_phase, capacitance = zip(*rows)
        try:
            cases[key] = settled_swing(amplitudes, in_phase, capacitance, l_tank, r_series, c_par,
                                       reach=REACH)
        except ValueError as error:
            sys.exit(f"code {key[0]} vtune {key[1]}: {error}")
    return cases


def core_runs(estimates):
    """The core oscillating on the spirals at each (code, vtune), run for about RUN_CYCLES
    cycles of its estimated frequency after RUN_SETTLE."""
    def text(part, keys):
        steps = []
        for code, level in keys:
            f = estimates[code, level]
            stop = RUN_SETTLE + RUN_CYCLES / f + 0.5e-9
            steps.append(f"  alterparam code = {code}\n  alterparam level = {level}\n  reset\n"
                         f"  tran 4p {stop:.4g}\n"
                         "  let vdiff = v(tankp) - v(tankn)\n"
                         f"  wrdata run_{code}_{level} vdiff")
        body = """
xspiralp tankp vdd 0 altank_spiral
xspiraln tankn vdd 0 altank_spiral
.ic v(tankp)={vdd+0.25} v(tankn)={vdd-0.25}
.options method=gear reltol=1e-4
.save v(tankp) v(tankn)
.control
set wr_singlescale
set wr_vecnames
%s
.endc
""" % "\n".join(steps)
        return (f"core_{part}", deck("core", {"code": 0, "level": 0.2}, body))

    keys = sorted(estimates)
    in_parallel([text(part, half) for part, half in enumerate(halves(keys)) if half])
    results = {}
    for code, level in keys:
        data = read_wrdata(RUN_DIR / f"run_{code}_{level}", ["vdiff"])
        stop = float(data["time"][-1])
        f = frequency(data["time"], data["vdiff"], RUN_SETTLE, stop)
        cycles = int((stop - RUN_SETTLE) * f) - 1
        # the fundamental, as the model gives, not the peak with its harmonics
        swing = abs(phasor(data["time"], data["vdiff"], f, RUN_SETTLE, cycles))
        results[code, level] = (f, swing)
    return results


def model_runs(params):
    """The Verilog-A model at every code over the tune range."""
    card = " ".join(f"{key}={value:.8g}" for key, value in params.items())
    steps = []
    for code in CODES:
        steps.append(f"  alter vb1 dc = {VDD * (code >> 1)}\n  alter vb0 dc = {VDD * (code & 1)}\n"
                     f"  dc vt 0.2 1.0 {SWEEP_STEP}\n"
                     f"  wrdata model_{code} v(freq) v(amp)")
    text = f"""Altank model bench: Verilog-A model
vt vtune 0 0.6
vb1 b1 0 0
vb0 b0 0 0
nvco vtune b1 b0 freq amp altank_vco_card
.model altank_vco_card altank_vco {card}
* freq is in GHz, so the default reltol would leave it a few MHz unsettled
.options reltol=1e-7
.control
set wr_singlescale
set wr_vecnames
pre_osdi {OSDI}
{chr(10).join(steps)}
.endc
.end
"""
    simulate("model", text)
    table = {}
    for code in CODES:
        data = read_wrdata(RUN_DIR / f"model_{code}", ["v(freq)", "v(amp)"])
        for level, f, a in zip(data["v-sweep"], data["v(freq)"], data["v(amp)"]):
            table[code, round(float(level), 3)] = (f * 1e9, a)
    return table


def main():
    if not OSDI.is_file():
        sys.exit(f"{OSDI} is missing: run make model")
    spice_init()

    l_tank, r_series, c_par = spiral()
    cv, bank_ac = small_signal()

    # the varactor pair's C-V and its conductance against gate to channel voltage
    v_gate = VDD - cv[:, 0]
    fit = cv_fit(v_gate, cv[:, 1])
    varactor = [fit[key] for key in ("cv_delta", "cv_v0", "cv_vs", "cv_delta2", "cv_v02",
                                     "cv_vs2")]
    v_table = VDD - CV_LEVELS[-1]
    g_table = conductance_table(v_gate, cv[:, 2], v_table, TABLE_STEP, TABLE_POINTS)

    def c_varactor(level, a):
        return varactor_first_harmonic(VDD - level, a, 0.0, *varactor)

    def g_varactor(level, a, f):
        return swing_average(VDD - level, a, v_table, TABLE_STEP, g_table) * (f / F_AC) ** 2

    # mid tune first, every code over a wide span of swings, at the
    # frequencies of the small-signal capacitance
    c_mid = {code: bank_ac[code][0] for code in CODES}
    freqs = {code: 1 / (2 * math.pi * math.sqrt(l_tank * (c + c_par))) for code, c in c_mid.items()}
    if not all(1.5e9 < f < 3.5e9 for f in freqs.values()):
        sys.exit(f"small-signal frequencies out of reach: {freqs}")
    runs = [(code, MID_LEVEL, a, freqs[code]) for code in CODES for a in DRIVES]
    results = drives("drive_mid", runs)
    cases = balance(runs, results, l_tank, r_series, c_par)

    # the pair's capacitance against swing: what the drives at mid tune hold
    # beyond the varactor, above its value at the smallest drive, averaged
    # over the codes
    rest = {(run[0], run[2]): c - c_varactor(MID_LEVEL, a) for run, (a, _, c) in zip(runs, results)}
    pair_table = [float(np.mean([rest[code, drive] - rest[code, DRIVES[0]] for code in CODES]))
                  for drive in DRIVES]
    pair_step = DRIVES[1] - DRIVES[0]

    def c_rest(code, level, a, c):
        return c - c_varactor(level, a) - pair_capacitance(a, DRIVES[0], pair_step, pair_table)

    # the core running free at every code and tune level: the fit levels
    # set the model's large-signal tables, the grid judges it. Drives at
    # each fit level (this bench on the merge of main, commit 12c999c, at
    # slow_cold) read the capacitance 0.33 and 0.18% (in frequency) off the
    # core's own oscillation at code 3, vtune 0.8 and 0.9 V; tables read
    # from the free-running core give its frequency at the fit levels by
    # construction, and the grid's error fell from 0.32 to 0.16% there
    estimate = {}
    for code in CODES:
        a_mid, c_mid_code, _ = cases[code, MID_LEVEL]
        for level in FIT_LEVELS + GRID:
            c = c_mid_code - c_varactor(MID_LEVEL, a_mid) + c_varactor(level, a_mid) + c_par
            estimate[code, level] = resonance(l_tank, r_series, c) / (2 * math.pi)
    core = core_runs(estimate)

    def core_capacitance(code, level):
        f, a = core[code, level]
        return tank_capacitance(l_tank, r_series, 2 * math.pi * f) - c_par

    fixed = {code: c_rest(code, MID_LEVEL, core[code, MID_LEVEL][1],
                          core_capacitance(code, MID_LEVEL)) for code in CODES}

    # loss: code 0's net current at mid tune, from the drives, feeds every
    # case, so each case's loss is what gives the core's own swing there;
    # the spiral and the varactor's small-signal conductance are known, the
    # rest is the core's. The small-signal conductance alone falls far short
    # where the swing crosses the varactor's threshold: drives of the
    # extracted core at tt (code 3, 2.35 GHz, 0.58 V, commit f17739c) lost
    # 0.77 mS to the varactor at vtune 0.85 V, where its swing-averaged
    # conductance is 0.10 mS, so the core's swing at every fit level sets
    # the large-signal part.
    i_fund = cases[0, MID_LEVEL][2]
    extra = {}
    for code in CODES:
        for level in FIT_LEVELS:
            f, a = core[code, level]
            extra[code, level] = (i_fund / a - spiral_conductance(l_tank, r_series, 2 * math.pi * f)
                                  - g_varactor(level, a, f))
    g_core = extra[0, MID_LEVEL]

    # the varactor's floor is part of the fixed capacitance, because the
    # small-signal sweep cannot tell it from the rest of the core
    params = {
        "vdd": VDD, "l_tank": l_tank, "r_series": r_series, "c_par": c_par,
        "c_fix": fixed[0], "g_core": g_core, "i_fund": i_fund,
        "pair_start": DRIVES[0], "pair_step": pair_step,
        "cv_min": 0.0, "cv_delta": fit["cv_delta"], "cv_v0": fit["cv_v0"],
        "cv_vs": fit["cv_vs"], "cv_delta2": fit["cv_delta2"], "cv_v02": fit["cv_v02"],
        "cv_vs2": fit["cv_vs2"], "f_ac": F_AC, "v_table": v_table, "v_table_step": TABLE_STEP,
    }
    for code in (1, 2, 3):
        params[f"c_bank{code}"] = fixed[code] - fixed[0]
        params[f"g_bank{code}"] = extra[code, MID_LEVEL] - g_core
    for index, c in enumerate(pair_table):
        params[f"c_pair{index}"] = c
    for index, g in enumerate(g_table):
        params[f"g_var{index}"] = g
    params["tune_start"] = FIT_LEVELS[0]
    params["tune_step"] = FIT_LEVELS[1] - FIT_LEVELS[0]
    for code in CODES:
        for index, level in enumerate(FIT_LEVELS):
            params[f"g_tune{code}_{index}"] = extra[code, level] - extra[code, MID_LEVEL]
            params[f"c_tune{code}_{index}"] = (c_rest(code, level, core[code, level][1],
                                                      core_capacitance(code, level))
                                               - fixed[code])

    model = model_runs(params)

    grid = [(code, level) for code in CODES for level in GRID]
    error, (worst_code, worst_level) = worst_error_pct({key: model[key][0] for key in grid},
                                                       {key: core[key][0] for key in grid})
    a_error, (a_code, a_level) = worst_error_pct({key: model[key][1] for key in grid},
                                                 {key: core[key][1] for key in grid})
    fitted = [(code, level) for code in CODES for level in FIT_LEVELS]
    fit_error, _ = worst_error_pct({key: model[key][0] for key in fitted},
                                   {key: core[key][0] for key in fitted})
    fit_a_error, _ = worst_error_pct({key: model[key][1] for key in fitted},
                                     {key: core[key][1] for key in fitted})

    print("# model parameters from the extracted core at this corner")
    for key, value in params.items():
        print(f"# param {key} = {value:.8g}")
    print(f"# varactor C-V fit residual {fit['residual'] * 1e15:.2f} fF")
    for key, (a, c, i) in sorted(cases.items()):
        print(f"# drive code {key[0]} vtune {key[1]}: {c * 1e12:.4f} pF at {a:.3f} V, "
              f"{i * 1e3:.3f} mA")
    for key in sorted(core):
        place = "fit point" if key[1] in FIT_LEVELS else "grid"
        f_core, a_core = core[key]
        f_model, a_model = model[key]
        print(f"# {place} code {key[0]} vtune {key[1]}: core {f_core / 1e9:.5f} GHz "
              f"{a_core:.3f} V, model {f_model / 1e9:.5f} GHz {a_model:.3f} V, "
              f"error {100 * (f_model - f_core) / f_core:+.3f}% and "
              f"{100 * (a_model - a_core) / a_core:+.2f}%")
    print(f"# at the fit points the worst errors are {fit_error:.3f}% in frequency "
          f"and {fit_a_error:.2f}% in swing")

    print(f"f_err_pct = {error:.3f}")
    print(f"f_err_code = {worst_code}")
    print(f"f_err_vtune_v = {worst_level}")
    print(f"amp_err_pct = {a_error:.2f}")
    print(f"amp_err_code = {a_code}")
    print(f"amp_err_vtune_v = {a_level}")

    gains = {}
    for code in CODES:
        levels = sorted(level for c, level in model if c == code)
        gains[code] = smallest_gain(levels, [model[code, level][0] for level in levels])
    gain_code = min(gains, key=lambda code: gains[code][0])
    print(f"model_min_gain_mhz_v = {gains[gain_code][0] / 1e6:.1f}")
    print(f"model_min_gain_code = {gain_code}")
    print(f"model_min_gain_vtune_v = {gains[gain_code][1]:.3f}")

    ranges = {code: (model[code, 0.2][0], model[code, 1.0][0]) for code in CODES}
    print(f"model_band_margin_mhz = {band_margin_mhz(ranges):.2f}")
    print(f"model_overlap_pct = {overlap_pct(ranges):.2f}")
    print(f"model_range_pct = {range_pct(ranges):.3f}")


if __name__ == "__main__":
    main()
