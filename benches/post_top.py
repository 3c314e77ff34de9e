"""Settled swing at the divider input from the whole-circuit bench."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from altank import envelope, final_swing, read_wrdata, worst

run_dir = os.environ.get("SIGNOFF_DIR", ".")
swings = {}
for case in ("low", "high"):
    data = read_wrdata(os.path.join(run_dir, f"top_{case}.dat"), ["vout"])
    swings[case] = final_swing(*envelope(data["time"], data["vout"])) * 1e3
    print(f"div_swing_{case}_mv = {swings[case]:.1f}")

case, value = worst(swings, "min")
print(f"div_swing_mv = {value:.1f}")
