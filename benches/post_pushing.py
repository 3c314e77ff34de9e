"""Frequency pushing for each code from the pushing bench's transients."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from altank import frequency, pushing_mhz_per_v, read_wrdata

# the same settled window as the tune bench
WINDOW = (32e-9, 54e-9)

run_dir = os.environ.get("SIGNOFF_DIR", ".")
for code in range(4):
    points = []
    for side in ("low", "high"):
        data = read_wrdata(os.path.join(run_dir, f"pushing_code{code}_{side}"), ["vdiff", "v(vdd)"])
        points.append((float(np.mean(data["v(vdd)"])), frequency(data["time"], data["vdiff"], *WINDOW)))
    print(f"f_low_supply_code{code}_ghz = {points[0][1] / 1e9:.5f}")
    print(f"f_high_supply_code{code}_ghz = {points[1][1] / 1e9:.5f}")
    print(f"pushing_code{code}_mhz_per_v = {pushing_mhz_per_v(*points):.1f}")
