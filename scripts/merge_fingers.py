"""Merges the parallel MOS fingers of an extracted netlist into one instance with m.

usage: python3 scripts/merge_fingers.py EXTRACTED MERGED

Magic writes every finger as its own instance, about 600 in the core, and
ngspice then spends most of a transient evaluating PSP fingers that share all
four nets. Fingers with the same model, nets, w, l and other parameters become
one instance with m set to their count. Their junction areas and perimeters
(ad, as, pd, ps) are summed and given back as the mean over the fingers, so
the end fingers and the one that Magic gives a whole shared diffusion join the
rest: PSP's junction charge and current are linear in area and perimeter and
the kit's model multiplies them by m, so the totals are kept exactly. On the
kit's RF card every instance adds about 40 internal nodes, which made this
matter. Merging into one instance with ng instead drops about 0.8 fF of fixed
gate capacitance a finger in the PSP model, and on the RF card it leaves the
gate-resistance offset undivided, so it is not done. Parameters such as
rfmode, which signoff's extraction copies from the schematic, are part of the
match and stay on the merged instance. Every other line, the wiring
capacitance included, is copied unchanged.
"""
import re
import sys

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
JUNCTION = ("ad", "as", "pd", "ps")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)")


def value(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"{where}: cannot read {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_device(line, number):
    fields = line.split()
    names = [field for field in fields[1:] if "=" not in field]
    if len(names) != 5 or names[4] not in MOS_MODELS:
        return None
    params = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
    if "w" not in params or "l" not in params:
        raise ValueError(f"line {number}: {fields[0]} has no w or l")
    multiplier = params.pop("m", "1")
    if not multiplier.isdigit() or int(multiplier) < 1:
        raise ValueError(f"line {number}: {fields[0]} has m={multiplier}")
    drain, gate, source, bulk, model = names
    if source < drain:
        drain, source = source, drain
        params = {SWAPPED.get(key, key): text for key, text in params.items()}
    count = int(multiplier)
    junction = {key: value(params.pop(key, "0"), f"line {number}") * count for key in JUNCTION}
    key = (drain, gate, source, bulk, model, tuple(sorted(params.items())))
    return fields[0], key, count, junction


def merge(lines):
    groups = {}
    output = []
    scope = 0
    for number, line in enumerate(lines, start=1):
        if line.startswith("+"):
            raise ValueError(f"line {number}: continuation lines are not handled")

        # fingers merge only within one subcircuit
        if line.lower().startswith((".subckt", ".ends")):
            scope += 1
        device = line.startswith(("X", "x")) and parse_device(line, number)
        if not device:
            output.append(line)
            continue
        name, key, multiplier, junction = device
        key = (scope, *key)
        if key not in groups:
            groups[key] = [name, 0, dict.fromkeys(JUNCTION, 0.0)]
            output.append(key)
        groups[key][1] += multiplier
        for part in JUNCTION:
            groups[key][2][part] += junction[part]

    text = []
    for item in output:
        if isinstance(item, str):
            text.append(item)
            continue
        _, drain, gate, source, bulk, model, params = item
        name, count, junction = groups[item]
        fields = [name, drain, gate, source, bulk, model]
        fields += [f"{key}={text}" for key, text in params]
        fields += [f"{part}={junction[part] / count:.6g}" for part in JUNCTION] + [f"m={count}"]
        text.append(" ".join(fields))
    return text, len(groups)


def main(source_path, merged_path):
    with open(source_path) as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError(f"{source_path}: no subcircuit")
    merged, devices = merge(lines)
    if devices == 0:
        raise ValueError(f"{source_path}: no MOS device found")
    with open(merged_path, "w") as handle:
        handle.write(f"* identical fingers merged by scripts/merge_fingers.py from {source_path}\n")
        handle.write("\n".join(merged) + "\n")
    print(f"{devices} MOS instances written to {merged_path}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, ValueError) as error:
        sys.exit(f"merge_fingers: {error}")
