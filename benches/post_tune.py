"""Tuning figures from the tune bench's eight transients."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from altank import (band_margin_mhz, chosen_code, frequency, overlap_pct,
                    peak_ripple, range_pct, read_wrdata)

# the last 22 ns of each 36 ns run, which starts from the large offset
WINDOW = (14e-9, 36e-9)

run_dir = os.environ.get("SIGNOFF_DIR", ".")
ranges = {}
ripple = 0.0
for code in range(4):
    ends = []
    for end in ("low", "high"):
        data = read_wrdata(os.path.join(run_dir, f"tune_code{code}_{end}"), ["vdiff", "v(vtune)"])
        ends.append(frequency(data["time"], data["vdiff"], *WINDOW))
        ripple = max(ripple, peak_ripple(data["time"], data["v(vtune)"], *WINDOW))
    f_low, f_high = ends
    if f_high <= f_low:
        sys.exit(f"code {code}: frequency did not rise with vtune ({f_low:g}, {f_high:g})")
    ranges[code] = (f_low, f_high)
    print(f"f_low_code{code}_ghz = {f_low / 1e9:.5f}")
    print(f"f_high_code{code}_ghz = {f_high / 1e9:.5f}")

print(f"band_margin_mhz = {band_margin_mhz(ranges):.2f}")
print(f"overlap_pct = {overlap_pct(ranges):.2f}")
print(f"range_pct = {range_pct(ranges):.3f}")
print(f"vtune_ripple_mv = {ripple * 1e3:.2f}")
# the chosen code should hold every channel, not just the band centre
code = chosen_code(ranges)
f_low, f_high = ranges[code]
print(f"code_chosen = {code}")
print(f"chosen_margin_mhz = {min(2.400e9 - f_low, f_high - 2.4835e9) / 1e6:.2f}")
