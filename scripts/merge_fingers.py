"""Merge the parallel fingers of an extracted netlist

Magic extracts every finger of a multi-finger MOS as a device of its own, which made each bench
of the whole macro about 60% slower. Fingers of one model, length and finger width on the same
gate, bulk and diffusion nets become one device with ng fingers, w their total width and the
summed junction areas and perimeters, which is how the kit's model takes a multi-finger device.
Every other line is copied as it stands.

Usage: merge_fingers.py EXTRACTED OUT
"""

import sys

MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale letter (1.5u, 2.72p, 3e-6)."""
    text = text.strip().lower()
    factor = 1.0
    if text and text[-1] in SCALE:
        factor = SCALE[text[-1]]
        text = text[:-1]
    try:
        return float(text) * factor
    except ValueError as error:
        raise NetlistError(f"not a number: {text!r}") from error


def parse_mos(line):
    """Name, nets (d g s b), model and parameters of a MOS line, or None for any other line."""
    tokens = line.split()
    if len(tokens) < 6 or tokens[0][0] not in "xX" or tokens[5] not in MODELS:
        return None
    parameters = {}
    for token in tokens[6:]:
        if "=" not in token:
            raise NetlistError(f"parameter without a value: {token!r} in {line.strip()!r}")
        key, text = token.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l") + SUMMED:
        if key not in parameters:
            raise NetlistError(f"no {key} in {line.strip()!r}")
    if int(value(parameters.get("ng", "1"))) != 1 or "m" in parameters:
        raise NetlistError(f"already a multi-finger device: {line.strip()!r}")
    return tokens[0], tokens[1:5], tokens[5], parameters


def merge(lines):
    """The netlist with parallel fingers merged, in the order each group first appears, and the
    counts of fingers read and devices written."""
    groups = {}
    order = []
    for line in lines:
        device = parse_mos(line)
        if device is None:
            order.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = device
        areas = {key: value(parameters[key]) for key in SUMMED}

        # order the diffusions so that a finger turned round joins its neighbours
        if source < drain:
            drain, source = source, drain
            areas = {"ad": areas["as"], "as": areas["ad"], "pd": areas["ps"], "ps": areas["pd"]}
        key = (model, drain, gate, source, bulk, parameters["l"].lower(), value(parameters["w"]))
        if key not in groups:
            groups[key] = {"name": name, "fingers": 0, "extra": parameters, **{k: 0.0 for k in SUMMED}}
            order.append(key)
        group = groups[key]
        group["fingers"] += 1
        for area in SUMMED:
            group[area] += areas[area]

    merged = []
    for item in order:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, drain, gate, source, bulk, length, width = item
        group = groups[item]
        others = "".join(f" {k}={v}" for k, v in group["extra"].items() if k not in ("w", "l") + SUMMED)
        areas = " ".join(f"{k}={group[k]:.6g}" for k in SUMMED)
        merged.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} {areas} "
                      f"w={width * group['fingers']:.6g} l={length} ng={group['fingers']}{others}\n")
    return merged, sum(group["fingers"] for group in groups.values()), len(groups)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as netlist:
            lines = netlist.readlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{argv[1]}: no .subckt")
        merged, fingers, devices = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as out:
        out.writelines(merged)
    print(f"merge_fingers: {fingers} fingers into {devices} devices, {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
