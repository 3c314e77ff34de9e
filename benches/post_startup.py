"""Start-up figures from the start-up bench's transient."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from altank import envelope, final_swing, peak_deviation, peak_ripple, read_wrdata, t90

T_ENABLE = 1.05e-9
FINAL_WINDOW = 50e-9


def settle_time(t, x, t_from, tolerance):
    """Time after t_from from which x stays within tolerance of its final mean."""
    final = np.mean(x[t >= t[-1] - FINAL_WINDOW])
    outside = np.nonzero(np.abs(x - final) > tolerance * abs(final))[0]
    if outside.size == 0 or t[outside[-1]] < t_from:
        return 0.0
    if outside[-1] + 1 >= t.size or t[outside[-1] + 1] >= t[-1] - FINAL_WINDOW:
        raise ValueError("not settled before the final window")
    return t[outside[-1] + 1] - t_from


# --settled prints only the settled figures, for a run whose bias line
# carries the varactor's 2 f0 ripple beyond the settling test's 1%
run_dir = os.environ.get("SIGNOFF_DIR", ".")
arguments = [argument for argument in sys.argv[1:] if argument != "--settled"]
settled_only = "--settled" in sys.argv[1:]
name = arguments[0] if arguments else "startup"
data = read_wrdata(os.path.join(run_dir, f"{name}.dat"),
                   ["vdiff", "v(xdut.xblocks.vbt)", "idd", "v(vdd)", "v(vdd_pin)"])
t, v = data["time"], data["vdiff"]

t_env, env = envelope(t, v)
final = final_swing(t_env, env, FINAL_WINDOW)
print(f"swing_mv = {final * 1e3:.1f}")

# vdd pin behind the package: ripple once settled, and the largest excursion
# from the board supply after enable. The transient's start kicks the pin,
# which then rings for a few ns, so nothing before enable is the reference.
pin = data["v(vdd_pin)"]
board = float(np.mean(data["v(vdd)"]))
print(f"vdd_ripple_mv = {peak_ripple(t, pin, t[-1] - FINAL_WINDOW, t[-1]) * 1e3:.3f}")
print(f"vdd_deviation_mv = {peak_deviation(t, pin, board, T_ENABLE) * 1e3:.3f}")
if settled_only:
    sys.exit(0)

print(f"t90_ns = {t90(t_env, env, T_ENABLE, final) * 1e9:.2f}")

# the seed decays until the pair's gain passes the tank loss
growing = np.nonzero((t_env > T_ENABLE) & (env > 0.1 * final))[0]
if growing.size == 0:
    sys.exit("no growth after enable")
seed = env[(t_env > T_ENABLE) & (t_env < t_env[growing[0]])]
print(f"min_seed_uv = {(np.min(seed) if seed.size else env[growing[0]]) * 1e6:.4g}")
print(f"vbt_settle_ns = {settle_time(t, data['v(xdut.xblocks.vbt)'], T_ENABLE, 0.01) * 1e9:.2f}")
