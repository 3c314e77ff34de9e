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
