"""Tail current noise at 1 MHz from the tail-noise bench, with the share of each group of sources."""
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from altank.pnoise import mos_instances

CELL = "altank_core"
TOLERANCE = 0.01
ENTRY = re.compile(r"^(onoise_\S+|onoise_spectrum)\s*=\s*(\S+)\s*$")

run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
log = (run_dir / "run.log").read_text().splitlines()

# the last noise run's printout: one line a source, the total last
total, sources = None, {}
for line in log:
    match = ENTRY.match(line)
    if not match:
        continue
    name, value = match.group(1), float(match.group(2))
    if name == "onoise_spectrum":
        total = value
    else:
        sources[name] = sources.get(name, 0.0) + value ** 2
if total is None or not sources:
    sys.exit("no noise printout in run.log")

# a device prints its total, then its parts under the total's name and a suffix
parts = {name for name in sources for other in sources
         if name != other and name.startswith(other + "_")}
sources = {name: value for name, value in sources.items() if name not in parts}

# the tail is the core's device whose gate is on vbt
tail = {name for name, drain, gate, source, bulk, model, card
        in mos_instances((run_dir / "cells.spice").read_text(), CELL) if gate == "vbt"}
if not tail:
    sys.exit(f"no device of {CELL} has its gate on vbt")


def group(name):
    path = name.split(".")
    if path[1] == "xref":
        return "reference"
    if path[1] == "xbias":
        return "filter_resistor" if path[2] == "xrtail" else "mirror"
    if path[1] == "xcore" and path[2] in tail:
        return "tail"
    return "other"


power = {}
for name, value in sources.items():
    power[group(name)] = power.get(group(name), 0.0) + value
summed = sum(power.values())
if abs(summed / total ** 2 - 1) > TOLERANCE:
    sys.exit(f"the sources add to {math.sqrt(summed):.4g} A/rtHz against a total of {total:.4g}")

print(f"itail_noise_pa = {total * 1e12:.2f}")
for name in ("reference", "mirror", "filter_resistor", "tail", "other"):
    share = power.get(name, 0.0)
    print(f"{name}_pa = {math.sqrt(share) * 1e12:.2f}")
    print(f"{name}_share_pct = {share / summed * 100:.1f}")
