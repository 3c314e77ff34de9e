"""Tuning figures from the tune bench's four transients."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from altank import (band_margin_mhz, chosen_code, frequency, overlap_pct,
                    range_pct, read_wrdata)

# windows match the vtune step at 80 ns in tune.sp: one just before it, one
# at the end of the run, 130 ns (about seven loop-filter time constants) after it
LOW_WINDOW = (58e-9, 80e-9)
HIGH_WINDOW = (208e-9, 230e-9)

run_dir = os.environ.get("SIGNOFF_DIR", ".")
ranges = {}
for code in range(4):
    data = read_wrdata(os.path.join(run_dir, f"tune_code{code}"), ["vdiff"])
    t, v = data["time"], data["vdiff"]
    f_low = frequency(t, v, *LOW_WINDOW)
    f_high = frequency(t, v, *HIGH_WINDOW)
    if f_high <= f_low:
        sys.exit(f"code {code}: frequency did not rise with vtune ({f_low:g}, {f_high:g})")
    ranges[code] = (f_low, f_high)
    print(f"f_low_code{code}_ghz = {f_low / 1e9:.5f}")
    print(f"f_high_code{code}_ghz = {f_high / 1e9:.5f}")

print(f"band_margin_mhz = {band_margin_mhz(ranges):.2f}")
print(f"overlap_pct = {overlap_pct(ranges):.2f}")
print(f"range_pct = {range_pct(ranges):.3f}")
# the chosen code should hold every channel, not just the band centre
code = chosen_code(ranges)
f_low, f_high = ranges[code]
print(f"code_chosen = {code}")
print(f"chosen_margin_mhz = {min(2.400e9 - f_low, f_high - 2.4835e9) / 1e6:.2f}")
