#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as kdb

GDS_HEADER = b"\x00\x06\x00\x02"

LATCHUP_REACH = 20.0
CIRCLE_POINTS = 256

# rule, layer, width above, run above, space
SPACING_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
]
for number in range(2, 6):
    SPACING_RULES += [
        (f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
        (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6),
    ]
SPACING_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]
LAYERS = {
    "Activ": "Activ.drawing",
    "pSD": "pSD.drawing",
    "nSD.block": "nSD.block",
    "NWell": "NWell.drawing",
    "PWell.block": "PWell.block",
    "IND": "IND.drawing",
    **{metal: f"{metal}.drawing" for metal in METALS},
}


class RuleError(Exception):
    pass


def kit_layers():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(pdk_root) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the kit's layer table {path}: {error}")

    table = {}
    for properties in tree.iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source") or ""
        match = re.fullmatch(r"\s*(\d+)/(\d+)\s*(@\d+)?\s*", source)
        if name and match:
            table[name.strip()] = (int(match.group(1)), int(match.group(2)))

    missing = [kit_name for kit_name in LAYERS.values() if kit_name not in table]
    if missing:
        raise RuleError(f"{path} lacks {', '.join(missing)}")
    return {layer: table[kit_name] for layer, kit_name in LAYERS.items()}


def load_cell(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no such file: {path}")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RuleError(f"{path} is not a GDS file")

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise RuleError(f"{path} needs --cell, its top cells are: {names}")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def circle(radius):
    # vertices sit on the circle and on both axes, so the reach is exact along
    # x and y and falls short by at most 1.5 nm (at 20 um) in between
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(kdb.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return kdb.Polygon(points)


def um(value, dbu):
    return round(value / dbu)


def where(box, dbu):
    centre = box.center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"


def latchup(regions, dbu):
    # the kit's deck also cuts a 1 nm ring along the DigiSub outline out of
    # the p-well; it is left out here, as it moves no edge by more than 1 nm
    not_pwell = regions["NWell"] + regions["PWell.block"]
    n_active = regions["Activ"] - regions["pSD"] - regions["nSD.block"] - not_pwell
    ties = (regions["Activ"] & regions["pSD"]) - not_pwell

    # the deck grows the ties by 20 um in 0.5 um octagon steps and flags an
    # N+ area only when no part of it touches the grown ties; here every
    # part of the N+ area must lie within a true 20 um circle of a tie
    reach = ties.minkowski_sum(circle(um(LATCHUP_REACH, dbu)))
    uncovered = n_active - reach

    found = []
    for area in n_active.merged().interacting(uncovered).each():
        beyond = uncovered & kdb.Region(area)
        found.append(
            f"LU.b Activ N+ at {where(area.bbox(), dbu)}: "
            f"{beyond.area() * dbu * dbu:.3f} um2 of it lies beyond {LATCHUP_REACH:g} um of a substrate tie"
        )
    counts = f"LU.b checked {n_active.merged().count()} N+ areas against {ties.merged().count()} substrate ties"
    return found, counts


def spacing_pairs(metal, wide, space, run, dbu):
    # projection metrics clip every pair to its parallel run, and a pair is
    # kept only when one side runs along the wide part for more than the run
    run_dbu = um(run, dbu)
    pairs = metal.space_check(um(space, dbu), False, kdb.Metrics.Projection, None, run_dbu + 1, None)
    wide_border = wide.sized(1)

    kept = []
    for pair in pairs.each():
        along = max(kdb.Edges(edge).inside_part(wide_border).length() for edge in (pair.first, pair.second))
        if along > run_dbu:
            kept.append(pair)
    return kept


def spacing(regions, dbu):
    # the kit's deck runs metal.sep(wide part of metal), in which a wide
    # line's own edge shields the wide part, so it misses the gap between
    # two wide lines; a space check on the metal itself is used instead
    found = []
    for metal_name in METALS:
        metal = regions[metal_name]
        if metal.is_empty():
            continue

        markers = kdb.Region()
        hits = []
        for rule, layer_name, width, run, space in SPACING_RULES:
            if layer_name != metal_name:
                continue
            source = metal - regions["IND"] if rule == "TM2.bR" else metal
            half = um(width / 2, dbu)
            wide = source.sized(-half).sized(half)
            for pair in spacing_pairs(metal, wide, space, run, dbu):
                marker = pair.polygon(0)
                markers.insert(marker)
                hits.append((rule, marker, pair.distance()))

        for gap in markers.merged().each():
            touching = [(rule, distance) for rule, marker, distance in hits if gap.touches(marker)]
            rules = " ".join(sorted({rule for rule, _ in touching}))
            distance = min(distance for _, distance in touching)
            found.append(f"{rules} {metal_name} at {where(gap.bbox(), dbu)}: {distance * dbu:.3f} um apart")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    options = parser.parse_args(argv)

    try:
        layers = kit_layers()
        layout, cell = load_cell(options.gds, options.cell)
        regions = {name: shapes(layout, cell, layer) for name, layer in layers.items()}
        if regions["Activ"].is_empty():
            layer, datatype = layers["Activ"]
            raise RuleError(f"cell {cell.name} has no Activ ({layer}/{datatype}), so LU.b cannot be measured")
        if all(regions[metal].is_empty() for metal in METALS):
            raise RuleError(f"cell {cell.name} has none of {', '.join(METALS)}, so spacing cannot be measured")
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    dbu = layout.dbu
    lub, lub_counts = latchup(regions, dbu)
    gaps = spacing(regions, dbu)

    print(f"cell {cell.name}, {lub_counts}")
    for line in lub + gaps:
        print(line)
    print(f"lub_violations = {len(lub)}")
    print(f"spacing_violations = {len(gaps)}")
    print(f"violations = {len(lub) + len(gaps)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
