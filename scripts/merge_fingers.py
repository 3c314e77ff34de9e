"""Merges the parallel MOS fingers of an extracted netlist into multi-finger devices.

usage: python3 scripts/merge_fingers.py EXTRACTED MERGED

Magic writes every finger as its own instance, about 570 in the core, and
ngspice then spends most of a transient evaluating PSP fingers that share all
four nets. Fingers with the same model, length, gate, bulk and pair of
source/drain nets become one instance with the widths, finger counts and
junction areas and perimeters added. Every other line, the wiring
capacitance included, is copied unchanged.
"""
import re
import sys

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUMMED = ("w", "ng", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)$")


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_device(line):
    fields = line.split()
    names = [field for field in fields[1:] if "=" not in field]
    params = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
    if len(names) != 5 or names[4] not in MOS_MODELS:
        return None
    drain, gate, source, bulk, model = names
    return fields[0], drain, gate, source, bulk, model, params


def merge(lines):
    groups = {}
    order = []
    output = []
    for number, line in enumerate(lines, start=1):
        if line.startswith("+"):
            raise ValueError(f"line {number}: continuation lines are not handled")
        device = line.startswith(("X", "x")) and parse_device(line)
        if not device:
            output.append(line)
            continue

        name, drain, gate, source, bulk, model, params = device
        if "l" not in params or "w" not in params:
            raise ValueError(f"line {number}: {name} has no w or l")
        swapped = source < drain
        if swapped:
            drain, source = source, drain
            for first, second in (("ad", "as"), ("pd", "ps")):
                if first in params or second in params:
                    params[first], params[second] = params.get(second, "0"), params.get(first, "0")
        key = (model, value(params["l"]), gate, bulk, drain, source)
        if key not in groups:
            groups[key] = {"name": name, "params": {}, "rest": {}}
            order.append(key)
            output.append(key)
        group = groups[key]
        for parameter, text in params.items():
            if parameter in SUMMED:
                group["params"][parameter] = group["params"].get(parameter, 0.0) + value(text)
            elif group["rest"].setdefault(parameter, text) != text:
                raise ValueError(f"line {number}: {name} differs from {group['name']} in {parameter}")
        if "ng" not in params:
            group["params"]["ng"] = group["params"].get("ng", 0.0) + 1

    text = []
    for item in output:
        if isinstance(item, str):
            text.append(item)
            continue
        model, length, gate, bulk, drain, source = item
        group = groups[item]
        params = group["params"]
        fields = [group["name"], drain, gate, source, bulk, model]
        for parameter in SUMMED:
            if parameter == "ng":
                fields.append(f"ng={round(params['ng'])}")
            elif parameter in params:
                fields.append(f"{parameter}={params[parameter]:.6g}")
        fields.append(f"l={length:.6g}")
        fields += [f"{key}={text}" for key, text in group["rest"].items() if key != "l"]
        text.append(" ".join(fields))
    return text, len(order)


def main(source_path, merged_path):
    with open(source_path) as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError(f"{source_path}: no subcircuit")
    merged, devices = merge(lines)
    if devices == 0:
        raise ValueError(f"{source_path}: no MOS device found")
    with open(merged_path, "w") as handle:
        handle.write("* fingers merged by scripts/merge_fingers.py from " + source_path + "\n")
        handle.write("\n".join(merged) + "\n")
    print(f"{devices} MOS devices written to {merged_path}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, ValueError) as error:
        sys.exit(f"merge_fingers: {error}")
