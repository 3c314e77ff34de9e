import math

from scipy.constants import Boltzmann, zero_Celsius


def pn_estimate_dbc(rs_ohm, noise_factor, amplitude_v, f0_hz, offset_hz=1e6, temp_c=27):
    """Estimated phase noise in dBc/Hz, L = kT Rs (1+F) / (A^2/2) (w0/dw)^2.

    This is an estimate, not a simulated phase noise, because ngspice has no
    periodic noise analysis. rs_ohm is the tank's total equivalent series
    loss, noise_factor the F of the pair and tail from .noise, amplitude_v
    the peak differential swing from a transient.
    """
    for name, value in (("rs_ohm", rs_ohm), ("amplitude_v", amplitude_v),
                        ("f0_hz", f0_hz), ("offset_hz", offset_hz)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive, not {value}")
    if not (math.isfinite(noise_factor) and noise_factor >= 0):
        raise ValueError(f"noise_factor must be non-negative, not {noise_factor}")
    temperature = temp_c + zero_Celsius
    if temperature <= 0:
        raise ValueError(f"temperature {temp_c} C is below absolute zero")

    ratio = (Boltzmann * temperature * rs_ohm * (1 + noise_factor)
             / (amplitude_v ** 2 / 2) * (f0_hz / offset_hz) ** 2)
    return 10 * math.log10(ratio)


def tail_noise_groups(log_text, tail_devices, tolerance=0.01):
    """Tail current noise from an ngspice .noise printout, total and by group of sources.

    log_text holds one `print all` of a single-frequency noise run, with
    onoise_spectrum as the total. A device prints its total, then its parts
    under the total's name and a suffix; only the totals count. Groups are
    the bench reference, the bias filter resistor (xrtail), the rest of the
    bias, the tail devices named in tail_devices, and other. Returns the
    total in A/sqrt(Hz) and each group's power in A^2/Hz.
    """
    total, sources = None, {}
    for line in log_text.splitlines():
        words = line.split()
        if len(words) != 3 or words[1] != "=" or not words[0].startswith("onoise_"):
            continue
        if words[0] == "onoise_spectrum":
            total = float(words[2])
        else:
            sources[words[0]] = sources.get(words[0], 0.0) + float(words[2]) ** 2
    if total is None or not sources:
        raise ValueError("no noise printout")

    parts = {name for name in sources for other in sources
             if name != other and name.startswith(other + "_")}
    tail_devices = {name.lower() for name in tail_devices}

    def group(name):
        path = name.split(".")
        if path[1] == "xref":
            return "reference"
        if path[1] == "xbias":
            return "filter_resistor" if path[2] == "xrtail" else "mirror"
        if path[1] == "xcore" and path[2] in tail_devices:
            return "tail"
        return "other"

    power = {}
    for name, value in sources.items():
        if name not in parts:
            power[group(name)] = power.get(group(name), 0.0) + value
    if abs(sum(power.values()) / total ** 2 - 1) > tolerance:
        raise ValueError(f"the sources add to {math.sqrt(sum(power.values())):.4g} A/rtHz "
                         f"against a total of {total:.4g}")
    return total, power
