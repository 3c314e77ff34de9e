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

# model parameter sets, typed in from the model bench's run of commit 1b292bf
# at tt, slow_hot and fast_hot on the extracted core
SOURCE = "model bench, commit 1b292bf, extracted core at tt, slow_hot and fast_hot"
SETS = {
    "tt": {
        "vdd": 1.2, "l_tank": 3.001e-09, "r_series": 4.46447, "c_par": 4.82046e-14,
        "c_fix": 8.74527e-13, "g_core": -0.000169277, "i_fund": 0.00141155, "pair_start": 0.4,
        "pair_step": 0.2, "cv_min": 0, "cv_delta": 5.84865e-13, "cv_v0": 0.419466,
        "cv_vs": 0.0781577, "cv_delta2": 2.11856e-13, "cv_v02": 0.665433, "cv_vs2": 0.287763,
        "f_ac": 2.44e+09, "v_table": -0.45, "v_table_step": 0.1, "c_bank1": 1.27127e-13,
        "g_bank1": 1.46072e-05, "c_bank2": 2.5301e-13, "g_bank2": 2.3817e-05,
        "c_bank3": 3.78766e-13, "g_bank3": 3.20725e-05, "c_pair0": 0, "c_pair1": -1.38935e-14,
        "c_pair2": 9.07382e-15, "c_pair3": 4.68307e-14, "c_pair4": 8.04812e-14, "g_var0": 0,
        "g_var1": 6e-08, "g_var2": 1.3e-07, "g_var3": 1.9e-07, "g_var4": 2.6e-07, "g_var5": 3.2e-07,
        "g_var6": 4.9e-07, "g_var7": 4.42e-06, "g_var8": 9.605e-05, "g_var9": 0.00025745,
        "g_var10": 0.00019306, "g_var11": 0.00014903, "g_var12": 0.00012637, "g_var13": 0.00011375,
        "g_var14": 0.0001061, "g_var15": 0.00010118, "g_var16": 9.784e-05, "g_var17": 9.55e-05,
        "g_var18": 9.381e-05, "g_var19": 9.256e-05, "g_var20": 9.162e-05, "tune_start": 0.2,
        "tune_step": 0.1, "g_tune0_0": -0.000106803, "c_tune0_0": 5.77203e-15,
        "g_tune0_1": -0.000104488, "c_tune0_1": 6.41438e-15, "g_tune0_2": -9.62209e-05,
        "c_tune0_2": 6.51245e-15, "g_tune0_3": -6.14114e-05, "c_tune0_3": 7.50673e-15,
        "g_tune0_4": 0, "c_tune0_4": 0, "g_tune0_5": 7.58904e-05, "c_tune0_5": 1.04271e-16,
        "g_tune0_6": 0.000127, "c_tune0_6": -3.31439e-15, "g_tune0_7": 0.000135806,
        "c_tune0_7": -6.03802e-15, "g_tune0_8": 9.45814e-05, "c_tune0_8": -7.42267e-15,
        "g_tune1_0": -0.000116416, "c_tune1_0": 4.26698e-15, "g_tune1_1": -0.00011439,
        "c_tune1_1": 5.24731e-15, "g_tune1_2": -0.000107006, "c_tune1_2": 5.40261e-15,
        "g_tune1_3": -7.50427e-05, "c_tune1_3": 5.5709e-15, "g_tune1_4": 0, "c_tune1_4": 0,
        "g_tune1_5": 8.98458e-05, "c_tune1_5": -2.43202e-15, "g_tune1_6": 0.000157288,
        "c_tune1_6": -5.31461e-15, "g_tune1_7": 0.000167702, "c_tune1_7": -5.38427e-15,
        "g_tune1_8": 0.000101599, "c_tune1_8": -4.87279e-15, "g_tune2_0": -0.000119998,
        "c_tune2_0": 5.56022e-15, "g_tune2_1": -0.000117854, "c_tune2_1": 6.75611e-15,
        "g_tune2_2": -0.000111272, "c_tune2_2": 7.29592e-15, "g_tune2_3": -8.18736e-05,
        "c_tune2_3": 6.6533e-15, "g_tune2_4": 0, "c_tune2_4": 0, "g_tune2_5": 0.000115864,
        "c_tune2_5": -1.21228e-15, "g_tune2_6": 0.000207656, "c_tune2_6": -4.11841e-15,
        "g_tune2_7": 0.000224858, "c_tune2_7": -3.10727e-15, "g_tune2_8": 0.000119487,
        "c_tune2_8": 1.17862e-15, "g_tune3_0": -0.000121449, "c_tune3_0": 8.42512e-15,
        "g_tune3_1": -0.000119387, "c_tune3_1": 9.78133e-15, "g_tune3_2": -0.000113338,
        "c_tune3_2": 1.07481e-14, "g_tune3_3": -8.51856e-05, "c_tune3_3": 9.79471e-15,
        "g_tune3_4": 0, "c_tune3_4": 0, "g_tune3_5": 0.000160312, "c_tune3_5": 1.45692e-16,
        "g_tune3_6": 0.000295714, "c_tune3_6": -1.07518e-15, "g_tune3_7": 0.000318193,
        "c_tune3_7": 8.89347e-15, "g_tune3_8": 0.000121592, "c_tune3_8": 1.41387e-14,
    },
    "slow_hot": {
        "vdd": 1.08, "l_tank": 3.00098e-09, "r_series": 5.41046, "c_par": 4.80202e-14,
        "c_fix": 9.01111e-13, "g_core": -0.00018379, "i_fund": 0.00133124, "pair_start": 0.4,
        "pair_step": 0.2, "cv_min": 0, "cv_delta": 5.39077e-13, "cv_v0": 0.422006,
        "cv_vs": 0.0864189, "cv_delta2": 2.1616e-13, "cv_v02": 0.669075, "cv_vs2": 0.289088,
        "f_ac": 2.44e+09, "v_table": -0.57, "v_table_step": 0.1, "c_bank1": 1.41688e-13,
        "g_bank1": 9.74941e-05, "c_bank2": 2.84057e-13, "g_bank2": 0.000215164,
        "c_bank3": 4.27065e-13, "g_bank3": 0.000325337, "c_pair0": 0, "c_pair1": -7.31377e-15,
        "c_pair2": 1.65635e-14, "c_pair3": 5.35961e-14, "c_pair4": 8.72418e-14, "g_var0": 0,
        "g_var1": 6e-08, "g_var2": 1.1e-07, "g_var3": 1.7e-07, "g_var4": 2.2e-07, "g_var5": 2.8e-07,
        "g_var6": 3.3e-07, "g_var7": 5.6e-07, "g_var8": 4.38e-06, "g_var9": 6.813e-05,
        "g_var10": 0.00025431, "g_var11": 0.00021981, "g_var12": 0.00016816, "g_var13": 0.00013881,
        "g_var14": 0.00012183, "g_var15": 0.00011131, "g_var16": 0.00010436, "g_var17": 9.954e-05,
        "g_var18": 9.606e-05, "g_var19": 9.346e-05, "g_var20": 9.146e-05, "tune_start": 0.2,
        "tune_step": 0.1, "g_tune0_0": -0.000177893, "c_tune0_0": 1.06916e-14,
        "g_tune0_1": -0.000171721, "c_tune0_1": 1.11823e-14, "g_tune0_2": -0.00014705,
        "c_tune0_2": 1.14843e-14, "g_tune0_3": -8.07546e-05, "c_tune0_3": 8.49681e-15,
        "g_tune0_4": 0, "c_tune0_4": 0, "g_tune0_5": 4.06889e-05, "c_tune0_5": -1.38744e-15,
        "g_tune0_6": 1.77193e-05, "c_tune0_6": -3.94771e-15, "g_tune0_7": -4.26286e-05,
        "c_tune0_7": -2.71494e-15, "g_tune0_8": -6.16757e-05, "c_tune0_8": 3.17839e-15,
        "g_tune1_0": -0.000214227, "c_tune1_0": 8.07244e-15, "g_tune1_1": -0.000208747,
        "c_tune1_1": 9.02351e-15, "g_tune1_2": -0.000186408, "c_tune1_2": 8.54728e-15,
        "g_tune1_3": -0.000115236, "c_tune1_3": 6.33974e-15, "g_tune1_4": 0, "c_tune1_4": 0,
        "g_tune1_5": 5.25843e-05, "c_tune1_5": -2.82218e-16, "g_tune1_6": 1.3914e-05,
        "c_tune1_6": -1.47227e-16, "g_tune1_7": -9.32311e-05, "c_tune1_7": 2.35815e-15,
        "g_tune1_8": -0.000134109, "c_tune1_8": 1.1273e-14, "g_tune2_0": -0.000266023,
        "c_tune2_0": 4.7441e-15, "g_tune2_1": -0.000261135, "c_tune2_1": 6.20221e-15,
        "g_tune2_2": -0.000241381, "c_tune2_2": 5.80703e-15, "g_tune2_3": -0.000165853,
        "c_tune2_3": 3.34378e-15, "g_tune2_4": 0, "c_tune2_4": 0, "g_tune2_5": 7.79353e-05,
        "c_tune2_5": -2.30779e-15, "g_tune2_6": 1.32233e-05, "c_tune2_6": 6.21997e-15,
        "g_tune2_7": -0.000188683, "c_tune2_7": 1.73284e-14, "g_tune2_8": -0.000272779,
        "c_tune2_8": 1.78283e-14, "g_tune3_0": -0.000306332, "c_tune3_0": 3.34443e-15,
        "g_tune3_1": -0.000301952, "c_tune3_1": 5.25292e-15, "g_tune3_2": -0.00028504,
        "c_tune3_2": 5.27466e-15, "g_tune3_3": -0.000204199, "c_tune3_3": 2.84412e-15,
        "g_tune3_4": 0, "c_tune3_4": 0, "g_tune3_5": 0.000140087, "c_tune3_5": 3.42659e-15,
        "g_tune3_6": -4.09013e-05, "c_tune3_6": 1.65347e-14, "g_tune3_7": -0.000322374,
        "c_tune3_7": 1.62899e-14, "g_tune3_8": -0.000399382, "c_tune3_8": 1.30913e-14,
    },
    "fast_hot": {
        "vdd": 1.32, "l_tank": 3.00098e-09, "r_series": 5.41046, "c_par": 4.80202e-14,
        "c_fix": 8.38146e-13, "g_core": -0.000176718, "i_fund": 0.00153392, "pair_start": 0.4,
        "pair_step": 0.2, "cv_min": 0, "cv_delta": 6.04217e-13, "cv_v0": 0.354642,
        "cv_vs": 0.0924063, "cv_delta2": 2.25035e-13, "cv_v02": 0.641303, "cv_vs2": 0.332374,
        "f_ac": 2.44e+09, "v_table": -0.33, "v_table_step": 0.1, "c_bank1": 1.12987e-13,
        "g_bank1": 1.07831e-06, "c_bank2": 2.25597e-13, "g_bank2": 1.49039e-05,
        "c_bank3": 3.37859e-13, "g_bank3": 4.89811e-05, "c_pair0": 0, "c_pair1": -7.0869e-16,
        "c_pair2": 3.23569e-14, "c_pair3": 6.84704e-14, "c_pair4": 9.76608e-14, "g_var0": 0,
        "g_var1": 7e-08, "g_var2": 1.4e-07, "g_var3": 2.2e-07, "g_var4": 6.2e-07,
        "g_var5": 7.01e-06, "g_var6": 9.62e-05, "g_var7": 0.00027679, "g_var8": 0.00023559,
        "g_var9": 0.00018586, "g_var10": 0.0001572, "g_var11": 0.00014041, "g_var12": 0.00012993,
        "g_var13": 0.00012302, "g_var14": 0.00011827, "g_var15": 0.00011491, "g_var16": 0.0001125,
        "g_var17": 0.00011077, "g_var18": 0.00010954, "g_var19": 0.00010871, "g_var20": 0.00010819,
        "tune_start": 0.2, "tune_step": 0.1, "g_tune0_0": -1.51966e-06, "c_tune0_0": -2.02693e-15,
        "g_tune0_1": -7.53475e-07, "c_tune0_1": -1.56053e-15, "g_tune0_2": 2.64919e-07,
        "c_tune0_2": -2.87906e-16, "g_tune0_3": 2.99534e-06, "c_tune0_3": 9.07708e-16,
        "g_tune0_4": 0, "c_tune0_4": 0, "g_tune0_5": 3.82199e-05, "c_tune0_5": 7.3907e-16,
        "g_tune0_6": 0.000104512, "c_tune0_6": -3.46861e-15, "g_tune0_7": 0.000179544,
        "c_tune0_7": -9.70312e-15, "g_tune0_8": 0.000222081, "c_tune0_8": -1.37505e-14,
        "g_tune1_0": 9.07383e-06, "c_tune1_0": -2.63917e-16, "g_tune1_1": 9.7243e-06,
        "c_tune1_1": 1.22563e-16, "g_tune1_2": 1.08581e-05, "c_tune1_2": 1.40324e-15,
        "g_tune1_3": 1.3162e-05, "c_tune1_3": 2.85424e-15, "g_tune1_4": 0, "c_tune1_4": 0,
        "g_tune1_5": 4.53341e-05, "c_tune1_5": 2.36578e-15, "g_tune1_6": 0.000116667,
        "c_tune1_6": -1.74759e-15, "g_tune1_7": 0.000208594, "c_tune1_7": -8.84819e-15,
        "g_tune1_8": 0.000264086, "c_tune1_8": -1.34176e-14, "g_tune2_0": 9.18756e-06,
        "c_tune2_0": -2.06217e-15, "g_tune2_1": 9.85752e-06, "c_tune2_1": -1.64145e-15,
        "g_tune2_2": 1.1037e-05, "c_tune2_2": -2.06734e-16, "g_tune2_3": 1.31235e-05,
        "c_tune2_3": 1.57741e-15, "g_tune2_4": 0, "c_tune2_4": 0, "g_tune2_5": 4.2933e-05,
        "c_tune2_5": 1.05474e-15, "g_tune2_6": 0.000118909, "c_tune2_6": -2.81881e-15,
        "g_tune2_7": 0.000230807, "c_tune2_7": -9.36751e-15, "g_tune2_8": 0.000304866,
        "c_tune2_8": -1.07936e-14, "g_tune3_0": -7.67113e-06, "c_tune3_0": -4.56787e-15,
        "g_tune3_1": -7.07654e-06, "c_tune3_1": -4.23256e-15, "g_tune3_2": -5.98309e-06,
        "c_tune3_2": -2.80974e-15, "g_tune3_3": -3.99467e-06, "c_tune3_3": -8.54351e-16,
        "g_tune3_4": 0, "c_tune3_4": 0, "g_tune3_5": 2.35124e-05, "c_tune3_5": -1.2964e-15,
        "g_tune3_6": 0.000105081, "c_tune3_6": -5.33274e-15, "g_tune3_7": 0.000247404,
        "c_tune3_7": -1.2535e-14, "g_tune3_8": 0.000351196, "c_tune3_8": -1.39414e-14,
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
