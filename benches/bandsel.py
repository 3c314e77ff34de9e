"""Band-select counter around the VCO model: ngspice with d_cosim and Icarus."""
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
OSDI = ROOT / "build" / "model" / "altank_vco.osdi"

F_REF = 32e6
CENTRE = 2.4418e9
EDGES = (2.400e9, 2.4835e9)
CHANNELS = (EDGES[0], CENTRE, EDGES[1])

# the product's window judges the band edges and the fdiv limit, and the
# mid-band and fault cases keep a short one to save time
WINDOW = 1024
SHORT_WINDOW = 256

# margins closer than this many counts can trade places with the fdiv phase
TOLERANCE = 2
WORKERS = 2

# radio side: a first-order lag of 1 us on vtune, answered after 8 time constants
LAG_OHMS = 10e3
LAG_FARADS = 100e-12
SETTLE_CYCLES = 256

SIGNALS = ("code0", "code1", "hold", "level", "req", "done", "fail",
           "rst", "start", "ack", "drive", "run", "finished")

# model parameter sets, copied from the parameters that the model bench
# printed in its runs of commit 26b5b29 at tt, slow_hot and fast_hot on the
# extracted core
SOURCE = "model bench, commit 26b5b29, extracted core at tt, slow_hot and fast_hot"
SETS = {
    "tt": {
        "vdd": 1.2, "l_tank": 3.001e-09, "r_series": 4.46447, "c_par": 4.82046e-14, "c_fix":
        8.97539e-13, "g_core": -0.000134525, "i_fund": 0.00142339, "pair_start": 0.4,
        "pair_step": 0.2, "cv_min": 0, "cv_delta": 5.84877e-13, "cv_v0": 0.419468, "cv_vs":
        0.0781597, "cv_delta2": 2.11844e-13, "cv_v02": 0.665428, "cv_vs2": 0.28775, "f_ac":
        2.44e+09, "v_table": -0.45, "v_table_step": 0.1, "c_bank1": 1.22817e-13, "g_bank1":
        1.76538e-06, "c_bank2": 2.48252e-13, "g_bank2": 4.73079e-06, "c_bank3": 3.76007e-13,
        "g_bank3": 1.287e-05, "c_pair0": 0, "c_pair1": -1.38826e-14, "c_pair2": 9.53827e-15,
        "c_pair3": 4.79182e-14, "c_pair4": 8.20638e-14, "g_var0": 0, "g_var1": 6e-08,
        "g_var2": 1.3e-07, "g_var3": 2e-07, "g_var4": 2.6e-07, "g_var5": 3.2e-07, "g_var6":
        4.9e-07, "g_var7": 4.42e-06, "g_var8": 9.605e-05, "g_var9": 0.00025745, "g_var10":
        0.00019306, "g_var11": 0.00014903, "g_var12": 0.00012638, "g_var13": 0.00011375,
        "g_var14": 0.00010611, "g_var15": 0.00010118, "g_var16": 9.784e-05, "g_var17":
        9.55e-05, "g_var18": 9.381e-05, "g_var19": 9.256e-05, "g_var20": 9.162e-05,
        "tune_start": 0.2, "tune_step": 0.1, "g_tune0_0": -0.000141428, "c_tune0_0":
        9.47158e-16, "g_tune0_1": -0.000139286, "c_tune0_1": 2.10865e-15, "g_tune0_2":
        -0.000129394, "c_tune0_2": 4.06433e-15, "g_tune0_3": -7.94203e-05, "c_tune0_3":
        3.60051e-15, "g_tune0_4": 0, "c_tune0_4": 0, "g_tune0_5": 7.56014e-05, "c_tune0_5":
        -1.91712e-15, "g_tune0_6": 0.000122327, "c_tune0_6": -3.23424e-15, "g_tune0_7":
        0.000121949, "c_tune0_7": -7.04014e-15, "g_tune0_8": 7.29234e-05, "c_tune0_8":
        -9.93482e-15, "g_tune1_0": -0.000145953, "c_tune1_0": 1.15379e-15, "g_tune1_1":
        -0.000143522, "c_tune1_1": 2.40987e-15, "g_tune1_2": -0.000135336, "c_tune1_2":
        3.89731e-15, "g_tune1_3": -9.12332e-05, "c_tune1_3": 4.16027e-15, "g_tune1_4": 0,
        "c_tune1_4": 0, "g_tune1_5": 9.75837e-05, "c_tune1_5": -2.16873e-15, "g_tune1_6":
        0.000163728, "c_tune1_6": -3.91898e-15, "g_tune1_7": 0.000165778, "c_tune1_7":
        -5.00094e-15, "g_tune1_8": 9.27705e-05, "c_tune1_8": -3.8108e-15, "g_tune2_0":
        -0.000149493, "c_tune2_0": 1.12454e-15, "g_tune2_1": -0.000146933, "c_tune2_1":
        2.5129e-15, "g_tune2_2": -0.00013968, "c_tune2_2": 3.87848e-15, "g_tune2_3":
        -0.000102261, "c_tune2_3": 4.5264e-15, "g_tune2_4": 0, "c_tune2_4": 0, "g_tune2_5":
        0.000124514, "c_tune2_5": -2.03596e-15, "g_tune2_6": 0.000218125, "c_tune2_6":
        -3.37189e-15, "g_tune2_7": 0.000228035, "c_tune2_7": -4.20434e-15, "g_tune2_8":
        0.000117425, "c_tune2_8": 9.55273e-16, "g_tune3_0": -0.000154943, "c_tune3_0":
        1.53244e-15, "g_tune3_1": -0.000152382, "c_tune3_1": 3.0173e-15, "g_tune3_2":
        -0.000145995, "c_tune3_2": 4.51251e-15, "g_tune3_3": -0.000114428, "c_tune3_3":
        5.43312e-15, "g_tune3_4": 0, "c_tune3_4": 0, "g_tune3_5": 0.000165398, "c_tune3_5":
        -3.59167e-15, "g_tune3_6": 0.000306728, "c_tune3_6": -3.00049e-15, "g_tune3_7":
        0.000329543, "c_tune3_7": 5.0291e-15, "g_tune3_8": 0.00010804, "c_tune3_8":
        1.33051e-14,
    },
    "slow_hot": {
        "vdd": 1.08, "l_tank": 3.00098e-09, "r_series": 5.41046, "c_par": 4.80202e-14,
        "c_fix": 9.23185e-13, "g_core": -0.00014531, "i_fund": 0.00134406, "pair_start":
        0.4, "pair_step": 0.2, "cv_min": 0, "cv_delta": 5.39057e-13, "cv_v0": 0.422007,
        "cv_vs": 0.0864133, "cv_delta2": 2.16176e-13, "cv_v02": 0.669035, "cv_vs2":
        0.289072, "f_ac": 2.44e+09, "v_table": -0.57, "v_table_step": 0.1, "c_bank1":
        1.39948e-13, "g_bank1": 9.53779e-05, "c_bank2": 2.8112e-13, "g_bank2": 0.000199595,
        "c_bank3": 4.25597e-13, "g_bank3": 0.000307446, "c_pair0": 0, "c_pair1":
        -7.47452e-15, "c_pair2": 1.68104e-14, "c_pair3": 5.45005e-14, "c_pair4":
        8.84695e-14, "g_var0": 0, "g_var1": 5e-08, "g_var2": 1.1e-07, "g_var3": 1.7e-07,
        "g_var4": 2.2e-07, "g_var5": 2.7e-07, "g_var6": 3.3e-07, "g_var7": 5.6e-07,
        "g_var8": 4.38e-06, "g_var9": 6.813e-05, "g_var10": 0.00025431, "g_var11":
        0.00021981, "g_var12": 0.00016816, "g_var13": 0.0001388, "g_var14": 0.00012183,
        "g_var15": 0.00011131, "g_var16": 0.00010436, "g_var17": 9.954e-05, "g_var18":
        9.606e-05, "g_var19": 9.346e-05, "g_var20": 9.146e-05, "tune_start": 0.2,
        "tune_step": 0.1, "g_tune0_0": -0.000204327, "c_tune0_0": 6.05154e-15, "g_tune0_1":
        -0.000196772, "c_tune0_1": 7.321e-15, "g_tune0_2": -0.00016228, "c_tune0_2":
        8.02395e-15, "g_tune0_3": -8.25771e-05, "c_tune0_3": 3.78575e-15, "g_tune0_4": 0,
        "c_tune0_4": 0, "g_tune0_5": 3.99205e-05, "c_tune0_5": -3.73556e-15, "g_tune0_6":
        1.54157e-05, "c_tune0_6": -6.13698e-15, "g_tune0_7": -4.86442e-05, "c_tune0_7":
        -4.05722e-15, "g_tune0_8": -7.54278e-05, "c_tune0_8": 1.05095e-15, "g_tune1_0":
        -0.000237795, "c_tune1_0": 5.53829e-15, "g_tune1_1": -0.000231632, "c_tune1_1":
        6.93633e-15, "g_tune1_2": -0.000204567, "c_tune1_2": 7.60521e-15, "g_tune1_3":
        -0.00011616, "c_tune1_3": 3.57847e-15, "g_tune1_4": 0, "c_tune1_4": 0, "g_tune1_5":
        6.19136e-05, "c_tune1_5": -6.65e-16, "g_tune1_6": 1.82478e-05, "c_tune1_6":
        1.15996e-15, "g_tune1_7": -9.95547e-05, "c_tune1_7": 2.63138e-15, "g_tune1_8":
        -0.000151902, "c_tune1_8": 8.45362e-15, "g_tune2_0": -0.000281126, "c_tune2_0":
        3.98203e-15, "g_tune2_1": -0.000275543, "c_tune2_1": 5.77272e-15, "g_tune2_2":
        -0.000253578, "c_tune2_2": 6.58032e-15, "g_tune2_3": -0.000161979, "c_tune2_3":
        3.78832e-15, "g_tune2_4": 0, "c_tune2_4": 0, "g_tune2_5": 0.000105941, "c_tune2_5":
        7.94395e-16, "g_tune2_6": 3.22152e-05, "c_tune2_6": 8.54376e-15, "g_tune2_7":
        -0.00019865, "c_tune2_7": 1.79912e-14, "g_tune2_8": -0.000291091, "c_tune2_8":
        1.48009e-14, "g_tune3_0": -0.000331388, "c_tune3_0": 4.94277e-16, "g_tune3_1":
        -0.000326363, "c_tune3_1": 2.65065e-15, "g_tune3_2": -0.000308037, "c_tune3_2":
        3.59199e-15, "g_tune3_3": -0.000217328, "c_tune3_3": 2.22631e-15, "g_tune3_4": 0,
        "c_tune3_4": 0, "g_tune3_5": 0.000164491, "c_tune3_5": 6.3829e-15, "g_tune3_6":
        -5.61372e-05, "c_tune3_6": 1.87759e-14, "g_tune3_7": -0.000355622, "c_tune3_7":
        1.32166e-14, "g_tune3_8": -0.000414542, "c_tune3_8": 8.18336e-15,
    },
    "fast_hot": {
        "vdd": 1.32, "l_tank": 3.00098e-09, "r_series": 5.41046, "c_par": 4.80202e-14,
        "c_fix": 8.59494e-13, "g_core": -0.000169394, "i_fund": 0.0015425, "pair_start":
        0.4, "pair_step": 0.2, "cv_min": 0, "cv_delta": 6.04205e-13, "cv_v0": 0.354639,
        "cv_vs": 0.0924074, "cv_delta2": 2.2504e-13, "cv_v02": 0.641288, "cv_vs2": 0.332338,
        "f_ac": 2.44e+09, "v_table": -0.33, "v_table_step": 0.1, "c_bank1": 1.12909e-13,
        "g_bank1": 3.75997e-06, "c_bank2": 2.2297e-13, "g_bank2": 1.09097e-05, "c_bank3":
        3.32355e-13, "g_bank3": 2.15157e-05, "c_pair0": 0, "c_pair1": -7.5969e-16,
        "c_pair2": 3.2874e-14, "c_pair3": 6.96618e-14, "c_pair4": 9.91953e-14, "g_var0": 0,
        "g_var1": 7e-08, "g_var2": 1.4e-07, "g_var3": 2.3e-07, "g_var4": 6.2e-07, "g_var5":
        7.02e-06, "g_var6": 9.62e-05, "g_var7": 0.0002768, "g_var8": 0.0002356, "g_var9":
        0.00018587, "g_var10": 0.00015721, "g_var11": 0.00014041, "g_var12": 0.00012994,
        "g_var13": 0.00012303, "g_var14": 0.00011828, "g_var15": 0.00011492, "g_var16":
        0.00011251, "g_var17": 0.00011078, "g_var18": 0.00010955, "g_var19": 0.00010872,
        "g_var20": 0.0001082, "tune_start": 0.2, "tune_step": 0.1, "g_tune0_0": -1.5027e-05,
        "c_tune0_0": -4.82802e-15, "g_tune0_1": -1.40087e-05, "c_tune0_1": -4.30315e-15,
        "g_tune0_2": -1.24994e-05, "c_tune0_2": -2.93312e-15, "g_tune0_3": -9.59008e-06,
        "c_tune0_3": -1.37822e-15, "g_tune0_4": 0, "c_tune0_4": 0, "g_tune0_5": 4.13556e-05,
        "c_tune0_5": 7.28106e-16, "g_tune0_6": 0.000127028, "c_tune0_6": -3.96719e-15,
        "g_tune0_7": 0.00020867, "c_tune0_7": -7.99712e-15, "g_tune0_8": 0.000245012,
        "c_tune0_8": -1.12487e-14, "g_tune1_0": -1.38597e-05, "c_tune1_0": -4.71435e-15,
        "g_tune1_1": -1.28403e-05, "c_tune1_1": -4.28049e-15, "g_tune1_2": -1.12799e-05,
        "c_tune1_2": -2.89772e-15, "g_tune1_3": -8.35974e-06, "c_tune1_3": -1.19386e-15,
        "g_tune1_4": 0, "c_tune1_4": 0, "g_tune1_5": 3.57316e-05, "c_tune1_5": 7.93162e-16,
        "g_tune1_6": 0.000128828, "c_tune1_6": -3.95484e-15, "g_tune1_7": 0.000230404,
        "c_tune1_7": -8.44375e-15, "g_tune1_8": 0.00028202, "c_tune1_8": -1.19694e-14,
        "g_tune2_0": -1.26624e-05, "c_tune2_0": -5.07564e-15, "g_tune2_1": -1.17123e-05,
        "c_tune2_1": -4.61953e-15, "g_tune2_2": -1.02135e-05, "c_tune2_2": -3.12513e-15,
        "g_tune2_3": -7.4021e-06, "c_tune2_3": -1.18196e-15, "g_tune2_4": 0, "c_tune2_4": 0,
        "g_tune2_5": 3.08152e-05, "c_tune2_5": 2.79839e-16, "g_tune2_6": 0.000129213,
        "c_tune2_6": -4.89647e-15, "g_tune2_7": 0.000255068, "c_tune2_7": -9.27237e-15,
        "g_tune2_8": 0.000327767, "c_tune2_8": -9.34769e-15, "g_tune3_0": -1.13104e-05,
        "c_tune3_0": -5.26842e-15, "g_tune3_1": -1.05049e-05, "c_tune3_1": -4.89586e-15,
        "g_tune3_2": -9.13733e-06, "c_tune3_2": -3.41058e-15, "g_tune3_3": -6.54147e-06,
        "c_tune3_3": -1.32521e-15, "g_tune3_4": 0, "c_tune3_4": 0, "g_tune3_5": 2.66985e-05,
        "c_tune3_5": 1.70937e-16, "g_tune3_6": 0.000129447, "c_tune3_6": -4.52537e-15,
        "g_tune3_7": 0.000289387, "c_tune3_7": -9.48201e-15, "g_tune3_8": 0.000395236,
        "c_tune3_8": -9.59468e-15,
    },
}

# narrow ranges (design review, case R12): tt with 40% of its varactor swing and
# 0.2 pF more fixed capacitance to keep the codes on the band, so the code
# chosen at the band centre misses the lower band edge
NARROW_SWING = 0.4
SETS["narrow"] = {
    **SETS["tt"],
    **{name: SETS["tt"][name] * NARROW_SWING for name in ("cv_delta", "cv_delta2")},
    "c_fix": SETS["tt"]["c_fix"] + 0.2e-12,
}

# radio and fdiv faults, each after a good search at this set and channel
FAULT_CASES = {
    "stop": ("tt", 2.400e9),
    "stall": ("tt", 2.400e9),
    "noanswer": ("tt", 2.400e9),
    "stuck": ("tt", 2.400e9),
    "norelease": ("tt", 2.400e9),
    "outside": ("tt", 2.400e9),
    "reset": ("tt", 2.4835e9),
}

# a channel that no code holds, for the second search of case outside
OUTSIDE = 1.9e9

# fdiv limit
# The VCO never reaches 180 MHz of fdiv, so an ideal source with four linear
# codes stands in for the model there. Code 0 tops out at 2.88 GHz (5760
# counts at W = 1024) and is the only code that holds the target, so a count
# short of 13 bits cannot pick it.
LIMIT = "limit"
FDIV_LIMIT = 180e6
LIMIT_STEP = 60e6
LIMIT_SPAN = 80e6
LIMIT_CHANNEL = 2.870e9
LIMIT_VDD = 1.2


class BenchError(RuntimeError):
    """A run that crashed, did not finish or could not be read."""


# counts

def count_of(frequency, window=WINDOW, f_ref=F_REF):
    """fdiv cycles (VCO/16) in a window of `window` clk_ref cycles."""
    return frequency / 16 * window / f_ref


def target_count(frequency, window=WINDOW, f_ref=F_REF):
    return math.floor(count_of(frequency, window, f_ref) + 0.5)


def margin(span, target):
    """How far target lies inside span (low, high); negative outside it."""
    low, high = span
    return min(target - low, high - target)


def best_choice(spans, target):
    """Code whose span holds target furthest from its ends, and that margin."""
    if not spans:
        raise ValueError("no code spans")
    margins = {code: margin(span, target) for code, span in spans.items()}
    code = max(sorted(margins), key=margins.get)
    if margins[code] < 0:
        raise ValueError(f"no code holds {target}")
    return code, margins[code]


def choice_error(spans, target, code, tolerance=TOLERANCE):
    """Why the chosen code is wrong, or None when it holds target within tolerance of the best."""
    best_code, best = best_choice(spans, target)
    if code not in spans:
        return f"code {code} is not a measured code"
    chosen = margin(spans[code], target)
    if chosen < 0:
        return f"code {code} does not hold the target (margin {chosen:.1f} counts)"
    if chosen < best - tolerance:
        return (f"code {code} has margin {chosen:.1f} counts, best is code {best_code} "
                f"with {best:.1f}")
    return None


# ngspice output

def read_ranges(text):
    """Frequencies in Hz from the ranges deck's f_low_codeN and f_high_codeN lines (GHz)."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*f_(low|high)_code([0-3])\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        key = (int(match.group(2)), match.group(1))
        if key in values:
            raise BenchError(f"f_{key[1]}_code{key[0]} printed twice")
        try:
            value = float(match.group(3))
        except ValueError:
            raise BenchError(f"unreadable line: {line.strip()}") from None
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"bad frequency: {line.strip()}")
        values[key] = value * 1e9
    ranges = {}
    for code in range(4):
        if (code, "low") not in values or (code, "high") not in values:
            raise BenchError(f"no frequencies for code {code}")
        ranges[code] = (values[(code, "low")], values[(code, "high")])
    return ranges


def read_vcd(text, names=SIGNALS):
    """Transitions of one-bit signals from an eprvcd file, as {name: [(seconds, '0'|'1'|'x'|'z')]}."""
    scale = None
    codes = {}
    traces = {}
    time = None
    in_header = True
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if in_header:
            if line.startswith("$timescale"):
                match = re.match(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", line)
                if not match:
                    raise BenchError(f"line {number}: unreadable timescale")
                unit = {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
                scale = int(match.group(1)) * unit[match.group(2)]
            elif line.startswith("$var"):
                fields = line.split()
                if len(fields) != 6 or fields[-1] != "$end" or fields[2] != "1":
                    raise BenchError(f"line {number}: unreadable variable")
                codes[fields[3]] = fields[4]
                traces[fields[4]] = []
            elif line.startswith("$enddefinitions"):
                in_header = False
            continue
        if line.startswith("$"):
            continue
        if line.startswith("#"):
            try:
                time = int(line[1:]) * scale
            except (TypeError, ValueError):
                raise BenchError(f"line {number}: unreadable time") from None
            continue
        value, code = line[0].lower(), line[1:]
        if value not in "01xz" or code not in codes:
            raise BenchError(f"line {number}: unreadable value change {line!r}")
        if time is None:
            time = 0.0
        traces[codes[code]].append((time, value))
    if scale is None or in_header:
        raise BenchError("no VCD header")
    missing = [name for name in names if name not in traces or not traces[name]]
    if missing:
        raise BenchError(f"no trace of {', '.join(missing)}")
    return traces


def value_at(trace, time):
    """Value at time, counting changes at that very time."""
    value = None
    for when, level in trace:
        if when > time:
            break
        value = level
    return value


def value_before(trace, time):
    """Value just before time."""
    value = None
    for when, level in trace:
        if when >= time:
            break
        value = level
    return value


def rises(trace):
    times = []
    last = None
    for when, level in trace:
        if level == "1" and last != "1":
            times.append(when)
        last = level
    return times


def code_at(traces, time):
    bits = (value_at(traces["code1"], time), value_at(traces["code0"], time))
    if any(bit not in ("0", "1") for bit in bits):
        return None
    return int(bits[0]) * 2 + int(bits[1])


def searches(traces):
    """Each start pulse and the first done that follows it before the next one."""
    starts = rises(traces["start"])
    dones = rises(traces["done"])
    found = []
    for index, start in enumerate(starts):
        end = starts[index + 1] if index + 1 < len(starts) else math.inf
        done = next((when for when in dones if start < when < end), None)
        entry = {"start": start, "done": done}
        if done is not None:
            entry.update(fail=value_at(traces["fail"], done), hold=value_at(traces["hold"], done),
                         req=value_at(traces["req"], done), code=code_at(traces, done))
        found.append(entry)
    return found


def handshake_errors(traces):
    """vtune_req must rise only with vtune_ack low, and code and level stay put while it is high."""
    errors = []
    for rise in rises(traces["req"]):
        if value_before(traces["ack"], rise) != "0":
            errors.append(f"vtune_req rose at {rise * 1e6:.3f} us with vtune_ack not low")
    high = None
    for when, level in traces["req"]:
        if level == "1" and high is None:
            high = when
        elif level != "1" and high is not None:
            for name in ("code0", "code1", "level"):
                if any(high < change < when for change, _ in traces[name]):
                    errors.append(f"{name} changed while vtune_req was high "
                                  f"({high * 1e6:.3f} to {when * 1e6:.3f} us)")
            high = None
    return errors


def read_reset(text):
    """reset_unknowns from the Icarus reset test, which must have run to its end."""
    if not re.search(r"^reset_test_end$", text, re.M):
        raise BenchError("the reset test did not run to its end")
    if not re.search(r"^reset_cut_hold = 1$", text, re.M):
        raise BenchError("the reset test's second reset did not cut a search")
    values = re.findall(r"^reset_unknowns = (\d+)$", text, re.M)
    if len(values) != 1:
        raise BenchError("no single reset_unknowns line in the reset test")
    return int(values[0])


# runs

def rtl_parameters(path=RTL / "altank_bandsel.sv"):
    found = dict(re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", path.read_text()))
    names = ("TIMEOUT_IDLE", "TIMEOUT_SETTLE", "TIMEOUT_RELEASE", "RETURN_CYCLES")
    if any(name not in found for name in names):
        raise BenchError("timeouts not found in the counter's parameters")
    return {name: int(found[name]) for name in names}


def search_bound(parameters, window=WINDOW):
    """Longest time a search can take, in seconds, with every wait running to its timeout."""
    level = (parameters["TIMEOUT_IDLE"] + parameters["TIMEOUT_SETTLE"] + window
             + parameters["RETURN_CYCLES"] + parameters["TIMEOUT_RELEASE"] + 8)
    return (8 * level + 16) / F_REF


def run(command, cwd, log_name):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=900)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} not found") from error
    except subprocess.TimeoutExpired:
        raise BenchError(f"{' '.join(command)} did not finish") from None
    (Path(cwd) / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode} (see {cwd}/{log_name})")
    for line in (result.stdout + result.stderr).splitlines():
        if re.match(r"^\s*(error|fatal)", line, re.I):
            raise BenchError(f"{command[0]} in {cwd}: {line.strip()}")
    return result.stdout


# V(freq) is in GHz, so the default reltol of 1e-3 would let it settle up to
# 2.5 MHz (more than a count) away from the model's value
TOLERANCES = ".options reltol=1e-6"


def model_line(parameters):
    values = " ".join(f"{name}={value:.10g}" for name, value in parameters.items())
    return f".model vco altank_vco {values}"


def supply(name):
    return LIMIT_VDD if name == LIMIT else SETS[name]["vdd"]


def source_lines(name):
    """The VCO from vtune, b1 and b0 to V(freq) in GHz: the model with a set, or the fdiv limit's ideal source."""
    if name != LIMIT:
        return ["nvco vtune b1 b0 freq amp vco", model_line(SETS[name])]
    top = 16 * FDIV_LIMIT / 1e9
    return [f"bvco freq 0 v = {top:.10g} - {LIMIT_STEP / 1e9:.10g} * (2 * v(b1) + v(b0)) / {LIMIT_VDD:g}"
            f" - {LIMIT_SPAN / 1e9:.10g} * (1.0 - v(vtune)) / 0.8"]


def ranges_deck(name):
    vdd = supply(name)
    lines = [f"bandsel code ranges, {name}", "vtune vtune 0 0.2", "vb1 b1 0 0", "vb0 b0 0 0",
             *source_lines(name), TOLERANCES,
             ".control", f"pre_osdi {OSDI}", "set num_threads=1", "set numdgt=10"]
    for code in range(4):
        lines += [f"alter vb1 dc = {vdd * (code >> 1)}",
                  f"alter vb0 dc = {vdd * (code & 1)}",
                  "dc vtune 0.2 1.0 0.8",
                  f"let f_low_code{code} = v(freq)[0]",
                  f"let f_high_code{code} = v(freq)[1]",
                  f"print f_low_code{code} f_high_code{code}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def search_deck(name, case, target, stop_time, window=WINDOW):
    vdd = supply(name)
    nodes = " ".join(SIGNALS)
    vco = "\n".join(source_lines(name))
    arguments = f'"bandsel.vvp" "+case_{case}" "+target_{target}" "+settle_{SETTLE_CYCLES}"'
    if case == "outside":
        arguments += f' "+next_{target_count(OUTSIDE, window)}"'
    return f"""bandsel search, case {case}, target {target}, window {window}
{vco}

* clk_ref and fdiv = f_vco / 16, with V(freq) in GHz
aclock 0 clk_ref reference
.model reference d_osc cntl_array=[-1 1] freq_array=[{F_REF:g} {F_REF:g}] rise_delay=20p fall_delay=20p
adivider freq fdiv_vco divider
.model divider d_osc cntl_array=[1 4] freq_array=[62.5e6 250e6] rise_delay=20p fall_delay=20p

acounter [clk_ref fdiv_vco] [{nodes}] counter
.model counter d_cosim simulation="ivlng" sim_args=[{arguments}] delay=50p

* code to b1, b0
abank [code1 code0] [b1 b0] bank
.model bank dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* loop filter
alag [drive] [drive_a] level
.model level dac_bridge out_low=0.2 out_high=1.0 t_rise=1n t_fall=1n
rlag drive_a vtune {LAG_OHMS:g}
clag vtune 0 {LAG_FARADS:g}

aend [finished] [finished_a] flag
.model flag dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
{TOLERANCES}

.control
pre_osdi {OSDI}
set num_threads=1
stop when v(finished_a) > 0.5
tran 10n {stop_time:.4g}
eprvcd {nodes} > events.vcd
.endc
.end
"""


def prepare(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*"):
        if stale.is_file():
            stale.unlink()


def run_ranges(base, name):
    folder = base / f"ranges_{name}"
    prepare(folder)
    (folder / "ranges.cir").write_text(ranges_deck(name))
    return read_ranges(run(["ngspice", "-b", "ranges.cir"], folder, "ngspice.log"))


def run_search(base, vvp, label, name, case, target, stop_time, window):
    folder = base / label
    prepare(folder)
    shutil.copy(vvp, folder / "bandsel.vvp")
    (folder / "search.cir").write_text(search_deck(name, case, target, stop_time, window))
    run(["ngspice", "-b", "search.cir"], folder, "ngspice.log")
    events = folder / "events.vcd"
    if not events.exists():
        raise BenchError(f"{label}: no events.vcd")
    return read_vcd(events.read_text())


def run_reset_test(base):
    folder = base / "reset"
    prepare(folder)
    run(["iverilog", "-g2012", "-s", "altank_bandsel_reset_tb", "-o", "reset.vvp",
         str(RTL / "altank_bandsel.sv"), str(RTL / "altank_bandsel_reset_tb.sv")], folder, "iverilog.log")
    return read_reset(run(["vvp", "-n", "reset.vvp"], folder, "vvp.log"))


def compile_cosim(base, window):
    folder = base / f"cosim_w{window}"
    prepare(folder)
    run(["iverilog", "-g2012", "-s", "altank_bandsel_cosim", "-P", f"altank_bandsel_cosim.W={window}",
         "-o", "bandsel.vvp", str(RTL / "altank_bandsel.sv"), str(RTL / "altank_bandsel_cosim.sv")],
        folder, "iverilog.log")
    return folder / "bandsel.vvp"


# checks

def check_end(entry, bound, fail):
    """Failures of how a search ended: in time, with this fail, vtune released."""
    if entry["done"] is None:
        return [f"no done within {bound * 1e6:.0f} us of start (hang)"]
    problems = []
    if entry["done"] - entry["start"] > bound:
        problems.append(f"done {(entry['done'] - entry['start']) * 1e6:.1f} us after start")
    if entry["fail"] != fail:
        problems.append(f"fail is {entry['fail']} at done")
    if entry["hold"] != "0":
        problems.append(f"vtune_hold is {entry['hold']} at done")
    if entry["req"] != "0":
        problems.append(f"vtune_req is {entry['req']} at done")
    return problems


def check_search(entry, spans, target, bound):
    """Failures of a search that must pick a code."""
    problems = check_end(entry, bound, "0")
    if entry["done"] is None:
        return problems
    if entry["code"] is None:
        problems.append("code unknown at done")
    elif entry["fail"] == "0":
        error = choice_error(spans, target, entry["code"])
        if error:
            problems.append(error)
    return problems


def check_abort(entry, code_before, bound):
    """Failures of a search that must end in fail and keep the code it had."""
    problems = check_end(entry, bound, "1")
    if entry["done"] is None:
        return problems
    if entry["code"] != code_before:
        problems.append(f"code is {entry['code']} at done, was {code_before} before the search")
    return problems


def run_problems(case, traces, spans, target, bound):
    """Failures of one run: a normal search, a fault after a good search, or a reset and a new search."""
    found = searches(traces)
    problems = handshake_errors(traces)
    if not rises(traces["finished"]):
        problems.append("the run's sequence did not finish")
    expected = 1 if case == "normal" else 2
    if len(found) != expected:
        return problems + [f"{len(found)} searches started, {expected} expected"]
    if case == "normal":
        return problems + check_search(found[0], spans, target, bound)
    if case == "reset":
        if found[0]["done"] is not None:
            problems.append("the search cut by reset raised done")
        return problems + check_search(found[1], spans, target, bound)
    problems += [f"first search: {error}" for error in check_search(found[0], spans, target, bound)]
    return problems + check_abort(found[1], found[0].get("code"), bound)


def describe(entry):
    if entry["done"] is None:
        return "no done"
    return (f"done after {(entry['done'] - entry['start']) * 1e6:.1f} us, fail {entry['fail']}, "
            f"code {entry['code']}, vtune_hold {entry['hold']}")


def count_hertz(window):
    """VCO frequency of one count."""
    return 16 * F_REF / window


def run_label(name, channel, window):
    return f"{name}_{channel / 1e6:.1f}_w{window}".replace(".", "p")


def plan():
    """Every search run, longest first: label to (set, channel, case, searches, window)."""
    jobs = {}
    for name in SETS:
        for channel in EDGES:
            jobs[run_label(name, channel, WINDOW)] = (name, channel, "normal", 1, WINDOW)
    jobs[run_label(LIMIT, LIMIT_CHANNEL, WINDOW)] = (LIMIT, LIMIT_CHANNEL, "normal", 1, WINDOW)
    for case, (name, channel) in FAULT_CASES.items():
        jobs[f"{case}_{name}_w{SHORT_WINDOW}"] = (name, channel, case, 2, SHORT_WINDOW)
    for name in SETS:
        jobs[run_label(name, CENTRE, SHORT_WINDOW)] = (name, CENTRE, "normal", 1, SHORT_WINDOW)
    return jobs


def main():
    for tool in ("iverilog", "vvp", "ngspice"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    if not OSDI.exists():
        raise BenchError(f"{OSDI.relative_to(ROOT)} is missing (make model)")
    base = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "bandsel")).resolve()
    base.mkdir(parents=True, exist_ok=True)
    parameters = rtl_parameters()
    bounds = {window: search_bound(parameters, window) for window in (WINDOW, SHORT_WINDOW)}

    unknowns = run_reset_test(base)
    programs = {window: compile_cosim(base, window) for window in bounds}
    jobs = plan()
    sources = [*SETS, LIMIT]

    with ThreadPoolExecutor(WORKERS) as pool:
        ranges = dict(zip(sources, pool.map(lambda name: run_ranges(base, name), sources)))
        futures = {label: pool.submit(run_search, base, programs[window], label, name, case,
                                      target_count(channel, window), searches * bounds[window] + 20e-6,
                                      window)
                   for label, (name, channel, case, searches, window) in jobs.items()}
        traces = {label: future.result() for label, future in futures.items()}

    print(f"parameter sets: {SOURCE}; narrow is tt with {NARROW_SWING:g} of its varactor swing; "
          f"limit is an ideal source whose code 0 reaches fdiv {FDIV_LIMIT / 1e6:g} MHz")
    for window, bound in bounds.items():
        print(f"window {window} clk_ref cycles at {F_REF / 1e6:g} MHz: one count {count_hertz(window) / 1e6:g} MHz "
              f"of VCO, tolerance {TOLERANCE} counts = {TOLERANCE * count_hertz(window) / 1e6:g} MHz, "
              f"search bound {bound * 1e6:.0f} us")
    for name, frequencies in ranges.items():
        text = ", ".join(f"code {code} {low / 1e9:.4f} to {high / 1e9:.4f}"
                         for code, (low, high) in frequencies.items())
        print(f"{name}: {text} GHz")

    failures = []

    # the narrow set must show a centre code that misses a band edge
    centre, _ = best_choice(ranges["narrow"], CENTRE)
    missed = [channel for channel in CHANNELS if margin(ranges["narrow"][centre], channel) < 0]
    if missed:
        for channel in missed:
            print(f"narrow: code {centre}, chosen for {CENTRE / 1e9:.4f} GHz, misses {channel / 1e9:.4f} GHz "
                  f"by {-margin(ranges['narrow'][centre], channel) / 1e6:.1f} MHz")
    else:
        failures.append(f"narrow: code {centre}, chosen for {CENTRE / 1e9:.4f} GHz, holds every channel")

    outside = [code for code, span in ranges["tt"].items() if margin(span, OUTSIDE) >= 0]
    if outside:
        failures.append(f"outside: code {outside[0]} holds {OUTSIDE / 1e9:.4f} GHz")

    # the ideal source must take fdiv to its limit, or the case proves nothing
    top = max(high for _, high in ranges[LIMIT].values())
    top_count = count_of(top, WINDOW)
    print(f"{LIMIT}: fdiv tops out at {top / 16 / 1e6:.3f} MHz, {top_count:.1f} counts at W = {WINDOW}")
    if round(top_count) != target_count(16 * FDIV_LIMIT, WINDOW):
        failures.append(f"{LIMIT}: the ideal source tops out at {top_count:.1f} counts, "
                        f"not {target_count(16 * FDIV_LIMIT, WINDOW)}")

    for label, (name, channel, case, _, window) in jobs.items():
        target = target_count(channel, window)
        spans = {code: (count_of(low, window), count_of(high, window))
                 for code, (low, high) in ranges[name].items()}
        found = searches(traces[label])
        failures += [f"{label}: {problem}"
                     for problem in run_problems(case, traces[label], spans, target, bounds[window])]
        best_code, best = best_choice(spans, target)
        summary = "; ".join(describe(entry) for entry in found)
        print(f"{label}: target {target}, best code {best_code} with margin {best:.1f} counts; {summary}")

    for problem in failures:
        print(f"FAILED {problem}")
    print(f"failures = {len(failures)}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        sys.exit(f"bandsel: {error}")
