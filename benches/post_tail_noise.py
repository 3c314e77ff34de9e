"""Tail current noise at 1 MHz from the tail-noise bench, with the share of each group of sources."""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from altank.noise import tail_noise_groups
from altank.pnoise import mos_instances

CELL = "altank_core"

run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
tail = [name for name, drain, gate, source, bulk, model, card
        in mos_instances((run_dir / "cells.spice").read_text(), CELL) if gate == "vbt"]
if not tail:
    sys.exit(f"no device of {CELL} has its gate on vbt")
try:
    total, power = tail_noise_groups((run_dir / "run.log").read_text(), tail)
except ValueError as error:
    sys.exit(f"run.log: {error}")

print(f"itail_noise_pa = {total * 1e12:.2f}")
for name in ("reference", "mirror", "filter_resistor", "tail", "other"):
    share = power.get(name, 0.0)
    print(f"{name}_pa = {math.sqrt(share) * 1e12:.2f}")
    print(f"{name}_share_pct = {share / sum(power.values()) * 100:.1f}")
