"""Start-up figures from the start-up bench's transients."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from altank import envelope, final_swing, peak_deviation, peak_ripple, read_wrdata, t90

T_ENABLE = 1.05e-9
FINAL_WINDOW = 50e-9
RIPPLE_WINDOW = 20e-9


def settle_time(t, x, t_from, final, tolerance):
    """Time after t_from from which x stays within tolerance of final."""
    outside = np.nonzero(np.abs(x - final) > tolerance * abs(final))[0]
    if outside.size == 0 or t[outside[-1]] < t_from:
        return 0.0
    if outside[-1] + 1 >= t.size or t[outside[-1] + 1] >= t[-1] - FINAL_WINDOW:
        raise ValueError("not settled 50 ns before the end of the run")
    return t[outside[-1] + 1] - t_from


def settled_run(run_dir, name, names=("vdiff",)):
    """The run with the bias on from the start, and its settled swing.

    Its operating point has en high, so the bias starts at its DC values and
    no slow residual of the enable can reach the final window.
    """
    data = read_wrdata(os.path.join(run_dir, f"{name}_settled.dat"), list(names))
    return data, final_swing(*envelope(data["time"], data["vdiff"]), FINAL_WINDOW)


def main(arguments):
    # --settled for a bench with the settled run alone
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    settled_only = "--settled" in arguments
    arguments = [argument for argument in arguments if argument != "--settled"]
    name = arguments[0] if arguments else "startup"

    settled, final = settled_run(run_dir, name, ["vdiff", "v(xdut.xblocks.vbt)", "v(vdd_pin)"])
    print(f"swing_mv = {final * 1e3:.1f}")

    # The seed's release rings the package for some 30 ns, and the ripple is
    # a peak, so it is read over the last 20 ns alone.
    t_settled, pin = settled["time"], settled["v(vdd_pin)"]
    print(f"vdd_ripple_mv = {peak_ripple(t_settled, pin, t_settled[-1] - RIPPLE_WINDOW, t_settled[-1]) * 1e3:.3f}")
    if settled_only:
        return

    data = read_wrdata(os.path.join(run_dir, f"{name}.dat"),
                       ["vdiff", "v(xdut.xblocks.vbt)", "v(vdd)", "v(vdd_pin)"])
    t, v = data["time"], data["vdiff"]
    t_env, env = envelope(t, v)
    print(f"swing_in_run_mv = {final_swing(t_env, env, FINAL_WINDOW) * 1e3:.1f}")

    # The transient's start kicks the pin, which then rings for a few ns,
    # so nothing before enable is the reference.
    board = float(np.mean(data["v(vdd)"]))
    print(f"vdd_deviation_mv = {peak_deviation(t, data['v(vdd_pin)'], board, T_ENABLE) * 1e3:.3f}")

    print(f"t90_ns = {t90(t_env, env, T_ENABLE, final) * 1e9:.2f}")

    # the seed decays until the pair's gain passes the tank loss
    growing = np.nonzero((t_env > T_ENABLE) & (env > 0.1 * final))[0]
    if growing.size == 0:
        sys.exit("no growth after enable")
    seed = env[(t_env > T_ENABLE) & (t_env < t_env[growing[0]])]
    print(f"min_seed_uv = {(np.min(seed) if seed.size else env[growing[0]]) * 1e6:.4g}")

    vbt_final = np.mean(settled["v(xdut.xblocks.vbt)"][t_settled >= t_settled[-1] - FINAL_WINDOW])
    try:
        vbt_settle = settle_time(t, data["v(xdut.xblocks.vbt)"], T_ENABLE, vbt_final, 0.01)
    except ValueError:
        print("# vbt not within 1% of its settled value 50 ns before the end of the run")
    else:
        print(f"vbt_settle_ns = {vbt_settle * 1e9:.2f}")


if __name__ == "__main__":
    main(sys.argv[1:])
