"""Start-up after short power-downs, against the settled swing of the bias-on run."""
import os
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(BENCHES, ".."))
sys.path.insert(0, BENCHES)

from altank import envelope, read_wrdata, rising_crossings, t90
from post_startup import settled_run

OFF_NS = (5, 20, 50)
LEVEL = 0.9


def edges(t, en):
    """Falling and rising edge times of en at half its high level."""
    half = 0.5 * float(np.max(en))
    return rising_crossings(t, half - en), rising_crossings(t, en - half)


def toggle_case(path, off_ns, final):
    """t90 after the re-enable edge of one power-down, or None with the reason."""
    data = read_wrdata(path, ["vdiff", "v(en)", "v(xdut.xblocks.vbt)"])
    t, vdiff = data["time"], data["vdiff"]
    falls, rises = edges(t, data["v(en)"])
    if len(falls) != 1 or len(rises) != 1 or not falls[0] < rises[0]:
        raise ValueError(f"{path}: expected one power-down, found falls {falls} and rises {rises}")
    off = rises[0] - falls[0]
    if abs(off - off_ns * 1e-9) > 0.05e-9:
        raise ValueError(f"{path}: en low for {off * 1e9:.3f} ns, not {off_ns} ns")

    t_env, env = envelope(t, vdiff)
    before = (t_env > falls[0] - 10e-9) & (t_env < falls[0])
    after = t_env >= rises[0]
    if not (before.any() and after.any()):
        raise ValueError(f"{path}: no oscillation before the power-down or after it")

    # what is left of the swing over the last ns before the edge, which kicks the tank
    residual = float(np.max(np.abs(vdiff[(t > rises[0] - 1.1e-9) & (t < rises[0] - 0.1e-9)])))
    vbt_edge = float(np.interp(rises[0], t, data["v(xdut.xblocks.vbt)"]))
    span = t[-1] - rises[0]
    print(f"off {off_ns} ns: swing {np.mean(env[before]) / final:.2%} of settled before en fell, "
          f"{residual * 1e3:.3g} mV left and vbt {vbt_edge:.3f} V at re-enable, "
          f"record ends {span * 1e9:.0f} ns after it")
    print(f"vbt_reenable_off{off_ns}_mv = {vbt_edge * 1e3:.1f}")

    if residual >= LEVEL * final:
        return None, "the swing stayed above 90% of settled through the power-down"
    if env[-1] < LEVEL * final:
        return None, (f"the swing is {env[-1] / final:.1%} of settled at the end of the record "
                      f"and has not reached 90% for good")
    return t90(t_env[after], env[after], rises[0], final, LEVEL), None


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    _, final = settled_run(run_dir, "toggle")
    print(f"swing_mv = {final * 1e3:.1f}")

    for off_ns in OFF_NS:
        result, reason = toggle_case(os.path.join(run_dir, f"toggle_off{off_ns}.dat"), off_ns, final)
        if result is None:
            print(f"off {off_ns} ns: no t90 figure, {reason}")
        else:
            print(f"t90_off{off_ns}_ns = {result * 1e9:.2f}")


if __name__ == "__main__":
    main()
