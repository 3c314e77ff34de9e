import re
import sys
from pathlib import Path
from xml.etree import ElementTree

STAGES = "ihp-sg13g2/altank_bandsel/base"
CORNERS = ("slow", "fast")
STA_KEYS = ("setup_slack_ns", "hold_slack_ns", "count_slack_ns", "slew_violations",
            "capacitance_violations", "fanout_violations")


class FlowError(Exception):
    pass


def last_count(text, pattern, what):
    found = re.findall(pattern, text)
    if not found:
        raise FlowError(f"no {what} found")
    return int(found[-1])


def route_counts(log):
    text = log.read_text()
    return {
        "route_drc": last_count(text, r"Number of violations = (\d+)\.", "router violation count"),
        "antenna_nets": last_count(text, r"ANT-0002\] Found (\d+) net violations", "antenna count"),
    }


def klayout_counts(lyrdb):
    """Rule violations in the flow's KLayout report, with the density rules apart."""
    root = ElementTree.parse(lyrdb).getroot()
    density = set()
    for category in root.iter("category"):
        description = category.findtext("description", "")
        if re.search(r"density|coverage ratio", description):
            density.add(category.findtext("name"))
    items = root.find("items")
    if items is None:
        raise FlowError(f"{lyrdb} has no items section")
    counts = {"klayout_drc": 0, "klayout_density": 0}
    for item in items.iter("item"):
        name = item.findtext("category", "").strip("'")
        counts["klayout_density" if name in density else "klayout_drc"] += 1
    return counts


def sta_figures(report):
    values = {}
    for line in report.read_text().splitlines():
        key, _, value = line.partition(" ")
        if key in STA_KEYS:
            number = float(value)
            if not abs(number) < 1e6:
                raise FlowError(f"{report}: {key} is {value}, nothing was timed")
            values[key] = number
    missing = [key for key in STA_KEYS if key not in values]
    if missing:
        raise FlowError(f"{report}: missing {', '.join(missing)}")
    return values


def figures(work):
    work = Path(work)
    counts = route_counts(work / "logs" / STAGES / "5_2_route.log")
    counts.update(klayout_counts(work / "reports" / STAGES / "6_drc.lyrdb"))
    slacks = {}
    count_slacks = {}
    for corner in CORNERS:
        sta = sta_figures(work / f"sta_{corner}.txt")
        slacks[corner] = min(sta["setup_slack_ns"], sta["hold_slack_ns"])
        count_slacks[corner] = sta["count_slack_ns"]
        for key in ("slew_violations", "capacitance_violations", "fanout_violations"):
            counts[f"{key}_{corner}"] = int(sta[key])
    # density rules hold on the whole chip after its fill, never on one block
    violations = sum(value for key, value in counts.items() if key != "klayout_density")
    return violations, slacks, count_slacks, counts


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py WORK", file=sys.stderr)
        return 2
    try:
        violations, slacks, count_slacks, counts = figures(argv[1])
    except (OSError, ValueError, ElementTree.ParseError, FlowError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    for key, value in counts.items():
        print(f"{key}: {value}", file=sys.stderr)
    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slacks['slow']:.3f}")
    print(f"slack_fast_ns = {slacks['fast']:.3f}")
    for corner in CORNERS:
        print(f"count_slack_{corner}_ns = {count_slacks[corner]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
