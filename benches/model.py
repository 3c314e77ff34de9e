"""Model bench: fits the Verilog-A model to the extracted core and compares it."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from altank import frequency, read_wrdata  # noqa: E402
from altank.model import (cv_fit, large_signal_fit, phasor, resonance,  # noqa: E402
                          settled_swing, spiral_conductance, spiral_fit, tune_loss_fit,
                          worst_error_pct)
from altank.tuning import band_margin_mhz, overlap_pct, range_pct  # noqa: E402

HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
RUN_DIR = Path(os.environ["SIGNOFF_DIR"])
VDD = float(os.environ["SIGNOFF_VDD"])
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OSDI = ROOT / "build" / "model" / "altank_vco.osdi"

CODES = (0, 1, 2, 3)
LEVELS = (0.2, 0.6, 1.0)
MID_LEVEL = 0.6

# varactor sweep wide enough to hold the gate's swing about vdd at both tune ends
CV_LEVELS = np.round(np.arange(-0.35, 1.651, 0.05), 3)

# the drive amplitudes bracket the settled swing of every code and corner
DRIVES = (0.4, 0.6, 0.8, 1.0, 1.2)
END_SCALES = (0.8, 1.15, 1.5, 1.9)
DRIVE_SETTLE = 3e-9
DRIVE_CYCLES = 10

# free-running core: kicked near its swing, read after the amplitude settles
RUN_STOP = 34e-9
WINDOW = (14e-9, 34e-9)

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
    """The core's differential capacitance against vtune (code 0) and per code."""
    points = "\n".join(f"  alterparam level = {level}\n  reset\n  ac lin 1 2.44g 2.44g\n"
                       "  let y = (i(vdrvn) - i(vdrvp)) / 2\n"
                       "  let c = imag(y) / (2 * pi * 2.44e9)\n"
                       f"  echo \"cv {level} $&c\"" for level in CV_LEVELS)
    codes = "\n".join(f"  alterparam level = {MID_LEVEL}\n  alterparam code = {code}\n  reset\n"
                      "  ac lin 1 2.44g 2.44g\n"
                      "  let y = (i(vdrvn) - i(vdrvp)) / 2\n"
                      "  let c = imag(y) / (2 * pi * 2.44e9)\n"
                      f"  echo \"bank {code} $&c\"" for code in CODES)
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
    bank = {int(code): c for code, c in echoed(log, "bank")}
    return cv, bank


def drives(name, runs):
    """The core driven across the tank, each run a (code, vtune, amplitude, frequency)."""
    steps = "\n".join(
        f"  alterparam code = {code}\n  alterparam level = {level}\n"
        f"  alterparam amp = {amplitude:.4f}\n  alterparam fdrive = {freq:.6g}\n  reset\n"
        f"  tran 4p {DRIVE_SETTLE + DRIVE_CYCLES / freq + 0.1e-9:.6g}\n"
        f"  wrdata {name}_{index} v(tankp) v(tankn) i(vcorep) i(vcoren)"
        for index, (code, level, amplitude, freq) in enumerate(runs))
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
    simulate(name, deck(name, {"code": 0, "level": MID_LEVEL, "amp": 0.5, "fdrive": 2.44e9},
                        body))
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
        cases[key] = settled_swing(amplitudes, in_phase, capacitance, l_tank, r_series, c_par)
    return cases


def core_runs():
    """The core oscillating on the spirals, every code at each tune level."""
    steps = []
    for code in CODES:
        for level in LEVELS:
            steps.append(f"  alterparam code = {code}\n  alterparam level = {level}\n  reset\n"
                         f"  tran 4p {RUN_STOP:.3g}\n"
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
    simulate("core", deck("core", {"code": 0, "level": 0.2}, body))
    results = {}
    for code in CODES:
        for level in LEVELS:
            data = read_wrdata(RUN_DIR / f"run_{code}_{level}", ["vdiff"])
            f = frequency(data["time"], data["vdiff"], *WINDOW)
            cycles = int((WINDOW[1] - WINDOW[0]) * f) - 1
            # the fundamental, as the model gives, not the peak with its harmonics
            swing = abs(phasor(data["time"], data["vdiff"], f, WINDOW[0], cycles))
            results[code, level] = (f, swing)
    return results


def model_runs(params):
    """The Verilog-A model at every code over the tune range."""
    card = " ".join(f"{key}={value:.6g}" for key, value in params.items())
    steps = []
    for code in CODES:
        steps.append(f"  alter vb1 dc = {VDD * (code >> 1)}\n  alter vb0 dc = {VDD * (code & 1)}\n"
                     "  dc vt 0.2 1.0 0.05\n"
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

    # the differential C-V against the varactor's gate to channel voltage
    fit = cv_fit(VDD - cv[:, 0], cv[:, 1])

    # frequencies from the small-signal capacitance, where the drives are made
    c_small = {(code, level): bank_ac[code] + np.interp(level, cv[:, 0], cv[:, 1])
               - np.interp(MID_LEVEL, cv[:, 0], cv[:, 1])
               for code in CODES for level in LEVELS}
    freqs = {key: 1 / (2 * math.pi * math.sqrt(l_tank * (c + c_par))) for key, c in c_small.items()}
    if not all(1.5e9 < f < 3.5e9 for f in freqs.values()):
        sys.exit(f"small-signal frequencies out of reach: {freqs}")

    # mid tune first over a wide span of swings, then each tune end
    # bracketed about the swing found at mid tune
    runs = [(code, MID_LEVEL, a, freqs[code, MID_LEVEL]) for code in CODES for a in DRIVES]
    cases = balance(runs, drives("drive_mid", runs), l_tank, r_series, c_par)
    runs = [(code, level, cases[code, MID_LEVEL][0] * scale, freqs[code, level])
            for code in CODES for level in (LEVELS[0], LEVELS[-1]) for scale in END_SCALES]
    cases.update(balance(runs, drives("drive_ends", runs), l_tank, r_series, c_par))

    # capacitance: the first-harmonic varactor, each code's own rest, and
    # what the small-signal C-V misses in vtune
    varactor = [fit[key] for key in ("cv_delta", "cv_v0", "cv_vs", "cv_delta2", "cv_v02",
                                     "cv_vs2")]
    fixed, c_var1, c_var2, c_residual = large_signal_fit(
        {key: (a, c) for key, (a, c, _) in cases.items()}, VDD, varactor, LEVELS)

    # loss: code 0's net current at mid tune drives every case, so each
    # case's loss is what gives its settled swing on the spiral's loss
    i_fund = cases[0, MID_LEVEL][2]
    extra = {}
    for (code, level), (a, c, _) in cases.items():
        omega = resonance(l_tank, r_series, c + c_par)
        extra[code, level] = i_fund / a - spiral_conductance(l_tank, r_series, omega)
    g_bank = {code: extra[code, MID_LEVEL] - extra[0, MID_LEVEL] for code in CODES}
    g_tune = [np.mean([extra[code, level] - g_bank[code] for code in CODES]) for level in LEVELS]
    g_var1, g_var2 = tune_loss_fit(LEVELS, g_tune)

    # each code's departure from the common parabola: averaged over the codes
    # the loss left code 0 at vtune 1.0 V 188 mV high in swing at slow_cold
    g_code = {code: tune_loss_fit(LEVELS, [extra[code, level] - g_bank[code] - common
                                           for level, common in zip(LEVELS, g_tune)])
              for code in CODES}

    # the varactor's floor is part of the fixed capacitance, because the
    # small-signal sweep cannot tell it from the rest of the core
    params = {
        "vdd": VDD, "l_tank": l_tank, "r_series": r_series, "c_par": c_par,
        "c_fix": fixed[0], "g_core": g_tune[1], "i_fund": i_fund,
        "cv_min": 0.0, "cv_delta": fit["cv_delta"], "cv_v0": fit["cv_v0"],
        "cv_vs": fit["cv_vs"], "cv_delta2": fit["cv_delta2"], "cv_v02": fit["cv_v02"],
        "cv_vs2": fit["cv_vs2"], "c_var1": c_var1, "c_var2": c_var2,
        "g_var1": g_var1, "g_var2": g_var2, "vtune_mid": MID_LEVEL,
    }
    for code in (1, 2, 3):
        params[f"c_bank{code}"] = fixed[code] - fixed[0]
        params[f"g_bank{code}"] = g_bank[code]
    for code in CODES:
        params[f"g_var1_code{code}"], params[f"g_var2_code{code}"] = g_code[code]

    model = model_runs(params)
    core = core_runs()

    f_model = {key: model[key][0] for key in core}
    f_core = {key: core[key][0] for key in core}
    error, (worst_code, worst_level) = worst_error_pct(f_model, f_core)
    a_error = max(abs(model[key][1] - core[key][1]) for key in core)

    print("# model parameters from the extracted core at this corner")
    for key, value in params.items():
        print(f"# param {key} = {value:.6g}")
    print(f"# varactor C-V fit residual {fit['residual'] * 1e15:.2f} fF, "
          f"drive residual {c_residual * 1e15:.2f} fF")
    for key, (a, c, i) in sorted(cases.items()):
        print(f"# drive code {key[0]} vtune {key[1]}: {c * 1e12:.4f} pF at {a:.3f} V, "
              f"{i * 1e3:.3f} mA, small-signal {c_small[key] * 1e12:.4f} pF")
    for key in sorted(core):
        print(f"# code {key[0]} vtune {key[1]}: core {core[key][0] / 1e9:.5f} GHz "
              f"{core[key][1]:.3f} V, model {model[key][0] / 1e9:.5f} GHz {model[key][1]:.3f} V")

    print(f"f_err_pct = {error:.3f}")
    print(f"f_err_code = {worst_code}")
    print(f"f_err_vtune_v = {worst_level}")
    print(f"amp_err_mv = {a_error * 1e3:.1f}")

    ranges = {code: (model[code, 0.2][0], model[code, 1.0][0]) for code in CODES}
    print(f"model_band_margin_mhz = {band_margin_mhz(ranges):.2f}")
    print(f"model_overlap_pct = {overlap_pct(ranges):.2f}")
    print(f"model_range_pct = {range_pct(ranges):.3f}")


if __name__ == "__main__":
    main()
