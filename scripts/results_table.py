"""Writes the README's results table from one sign-off run's spec/values.csv.

usage: python3 scripts/results_table.py RUN_DIR "RUN NAME"
RUN_DIR is build/signoff/altank of the run; the table replaces the text
between the results markers in README.md.
"""
import csv
import os
import re
import sys
import tomllib

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"


def load_rows(root):
    rows = []
    for path in ("signoff/altank.limits.toml", "signoff/altank.toml"):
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


def main(run_dir, run_name, root="."):
    values = {}
    netlists = set()
    with open(os.path.join(run_dir, "spec", "values.csv"), newline="") as handle:
        for record in csv.DictReader(handle):
            where = record["where"]
            key = "mismatch" if "sample" in where else where
            values.setdefault(record["row"], {}).setdefault(key, []).append(float(record["value"]))
            netlists.add(record["netlist"])

    lines = [f"Figures from {run_name}, simulated from the {', '.join(sorted(netlists))} "
             "netlists (no layout is extracted yet). A mismatch column gives the worst of six "
             "fixed-seed samples at tt. A blank cell was not run there, and a row with no "
             "figure is not built yet (see `signoff/pending`).", "",
             "| Row | Limit | Unit | " + " | ".join(CORNERS) + " | mismatch |",
             "|---|---|---|" + "---|" * (len(CORNERS) + 1)]
    for row in load_rows(root):
        measured = values.get(row["name"], {})
        cells = []
        for corner in CORNERS + ["mismatch"]:
            found = measured.get(corner)
            if not found:
                cells.append("")
            else:
                pick = min(found) if "min" in row else max(found)
                cells.append(f"{pick:.4g}")
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells) + " |")
    table = "\n".join(lines)

    readme = open(os.path.join(root, "README.md")).read()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if not pattern.search(readme):
        sys.exit("README.md has no results markers")
    readme = pattern.sub(lambda _: f"{BEGIN}\n{table}\n{END}", readme)
    open(os.path.join(root, "README.md"), "w").write(readme)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
