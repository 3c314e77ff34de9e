"""Extracted capacitance of tankp and tankn to every other net, and their imbalance."""
import argparse
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

TANK = ("tankp", "tankn")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumk])?f?", re.IGNORECASE)
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6}


class NetlistError(Exception):
    pass


def farads(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"{where}: cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


def capacitors(lines, cell):
    """Every capacitor element of the cell's subcircuit as (net, net, farads)."""
    found = []
    inside = False
    seen = False
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            seen = seen or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if keyword.startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not handled")
        if not inside or not keyword.startswith("c"):
            continue
        if len(fields) != 4:
            raise NetlistError(f"line {number}: a capacitor needs two nets and a value: {line.strip()!r}")
        found.append((fields[1], fields[2], farads(fields[3], f"line {number}")))
    if not seen:
        raise NetlistError(f"no subcircuit {cell}")
    return found


def tank_totals(elements):
    """Each tank net's capacitance to every other net, and the mutual one apart."""
    totals = {net: defaultdict(float) for net in TANK}
    mutual = 0.0
    for first, second, value in elements:
        if {first, second} == set(TANK):
            mutual += value
            continue
        for net, other in ((first, second), (second, first)):
            if net in totals and other != net:
                totals[net][other] += value
    for net in TANK:
        if not totals[net]:
            raise NetlistError(f"no capacitor on {net}, so this is not an extracted netlist of the tank")
    return totals, mutual


def report(totals, mutual):
    others = set(totals["tankp"]) | set(totals["tankn"])
    rows = sorted(others, key=lambda net: -max(totals["tankp"][net], totals["tankn"][net]))
    lines = [f"{'other net':24s} {'tankp fF':>10s} {'tankn fF':>10s} {'p - n fF':>10s}"]
    for net in rows:
        plus, minus = totals["tankp"][net] * 1e15, totals["tankn"][net] * 1e15
        lines.append(f"{net:24s} {plus:10.3f} {minus:10.3f} {plus - minus:10.3f}")
    lines.append(f"mutual tankp to tankn, left out of both: {mutual * 1e15:.3f} fF")
    plus = sum(totals["tankp"].values()) * 1e15
    minus = sum(totals["tankn"].values()) * 1e15
    imbalance = abs(plus - minus) / min(plus, minus) * 100
    figures = {"tankp_ff": plus, "tankn_ff": minus, "imbalance_pct": imbalance}
    return lines, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tank nets' extracted capacitance, side by side")
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--cell", default="altank_core")
    options = parser.parse_args(argv)
    if not options.netlist:
        print("tank_balance: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1

    path = Path(options.netlist)
    try:
        text = path.read_text()
        totals, mutual = tank_totals(capacitors(text.splitlines(), options.cell))
    except (OSError, NetlistError) as error:
        print(f"tank_balance: {path}: {error}", file=sys.stderr)
        return 1

    lines, figures = report(totals, mutual)
    print(f"netlist {path.resolve()}, cell {options.cell}")
    print("\n".join(lines))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
