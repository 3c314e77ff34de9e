"""Writes the results table of the README and the datasheet from the sign-off runs' spec/values.csv.

usage: python3 scripts/results_table.py ALTANK_RUN CORE_RUN "RUN NAME"
ALTANK_RUN and CORE_RUN are build/signoff/altank and build/signoff/core of
one run; the table replaces the text between the results markers in
README.md and doc/datasheet.md.
"""
import csv
import os
import re
import sys
import tomllib

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot", "fast_hot_wcs"]
BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"
CONFIGS = [("signoff/altank.limits.toml", "signoff/altank.toml"),
           ("signoff/core.limits.toml", "signoff/core.toml")]

# what each bench simulates: the drawn core's extraction wherever the core is
# instantiated, the leaf schematics where a bench holds one block alone
SOURCES = {
    "tune": "extracted core", "startup": "extracted core", "startup_q53": "extracted core",
    "swing": "extracted core", "supply_z": "extracted core",
    "loopgain": "extracted core, pair schematic", "supply": "extracted core",
    "top": "extracted core", "stress": "extracted core", "core": "extracted core",
    "tank_balance": "extracted core", "toggle": "extracted core",
    "tail_noise": "extracted core, bias schematic",
    "bank_q": "bank schematic", "bias": "bias schematic", "buffer": "buffer schematic",
    "spiral_q": "spiral model", "rules": "core GDS",
    "model": "Verilog-A model against extracted core", "pnoise": "estimate on extracted core",
    "bandsel": "RTL in Icarus around the model", "bandsel_flow": "routed netlist (OpenROAD)",
}
TARGETS = ["README.md", "doc/datasheet.md"]


def load_rows(root, paths):
    rows = []
    for path in paths:
        with open(os.path.join(root, path), "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts)


def load_values(run_dir):
    values = {}
    with open(os.path.join(run_dir, "spec", "values.csv"), newline="") as handle:
        for record in csv.DictReader(handle):
            where = record["where"]
            key = "mismatch" if "sample" in where else where
            values.setdefault(record["row"], {}).setdefault(key, []).append(float(record["value"]))
    return values


def table_lines(rows, values):
    lines = []
    for row in rows:
        measured = values.get(row["name"], {})
        cells = []
        for corner in CORNERS + ["mismatch"]:
            found = measured.get(corner)
            if not found:
                cells.append("")
            else:
                pick = min(found) if "min" in row else max(found)
                cells.append(f"{pick:.4g}")
        bench = row["figure"].split(".")[0]
        source = SOURCES.get(bench, "unknown") if measured else "no figure"
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | {source} | "
                     + " | ".join(cells) + " |")
    return lines


def main(altank_run, core_run, run_name, root="."):
    lines = [f"Figures from {run_name}. The Source column says what each bench "
             "simulates: the drawn core's extraction (capacitance only) with the bias, "
             "buffer and spirals as schematics and models, or one block's schematic alone. "
             "fast_hot_wcs is ff, 1.32 V, 85 C with wcs passives. A mismatch column "
             "gives the worst of six fixed-seed samples at tt. A blank cell was not run "
             "there, and every row with no figure stands in `signoff/pending` with its reason.", "",
             "| Row | Limit | Unit | Source | " + " | ".join(CORNERS) + " | mismatch |",
             "|---|---|---|---|" + "---|" * (len(CORNERS) + 1)]
    for paths, run_dir in zip(CONFIGS, (altank_run, core_run)):
        lines += table_lines(load_rows(root, paths), load_values(run_dir))
    table = "\n".join(lines)

    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    for target in TARGETS:
        path = os.path.join(root, target)
        text = open(path).read()
        if not pattern.search(text):
            sys.exit(f"{target} has no results markers")
        open(path, "w").write(pattern.sub(lambda _: f"{BEGIN}\n{table}\n{END}", text))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
