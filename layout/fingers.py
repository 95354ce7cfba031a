# ============================================================================
# fingers.py  --  extracted MOS fingers merged into one device a switch
# ============================================================================

import argparse
import re
import sys

# Magic writes one device for every drawn finger, so each series switch of
# the core is 13 to 63 PSP instances in parallel, and these fingers cost
# about half of every transient of the extracted core. Fingers that share
# their gate, bulk, model and length and join the same two nets (either way
# round) are written as one device of the summed width, areas and
# perimeters with ng the finger count, which is how the schematic gives each
# switch. The kit model takes explicit areas (as above zero) with nf = ng,
# so the merged device's junctions are the drawn ones. Every other line of
# the netlist, each capacitor above all, is copied as it is.
#
# Each merged device takes the place of its group's first finger, and its
# drain is that finger's drain, so the summed drain area is the area on that
# net from every finger of the group.

MOS_MODELS = ("sg13_lv_pmos", "sg13_lv_nmos")
AREA_KEYS  = ("ad", "as", "pd", "ps")
SCALE      = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$", re.IGNORECASE)


class NetlistError(Exception):
    """The extracted netlist cannot be merged."""


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"unreadable value '{text}'")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def eng(number, unit):
    return f"{number / SCALE[unit]:.6g}{unit}"


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def parse_mos(line):
    fields = line.split()
    model = fields[5] if len(fields) > 5 else ""
    if not fields[0].upper().startswith("X") or model not in MOS_MODELS:
        return None
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"unreadable parameter '{field}' in: {line}")
        key, text = field.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l") + AREA_KEYS:
        if key not in params:
            raise NetlistError(f"{fields[0]} has no {key}: {line}")
    if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
        raise NetlistError(f"{fields[0]} is already merged or multiplied: {line}")
    return {"name": fields[0], "d": fields[1], "g": fields[2], "s": fields[3], "b": fields[4],
            "model": model, "params": params}


def group_key(device):
    return (device["model"], device["g"], device["b"], frozenset((device["d"], device["s"])),
            device["params"]["l"], device["params"].get("pre_layout", ""))


# ----------------------------------------------------------------------------
# Merging
# ----------------------------------------------------------------------------

def merged_line(group):
    first = group[0]
    drain, source = first["d"], first["s"]
    width = sum(value(device["params"]["w"]) for device in group)
    totals = {key: 0.0 for key in AREA_KEYS}
    for device in group:
        same_way = device["d"] == drain
        params = device["params"]
        totals["ad"] += value(params["ad"] if same_way else params["as"])
        totals["as"] += value(params["as"] if same_way else params["ad"])
        totals["pd"] += value(params["pd"] if same_way else params["ps"])
        totals["ps"] += value(params["ps"] if same_way else params["pd"])
    words = [first["name"], drain, first["g"], source, first["b"], first["model"],
             f"w={eng(width, 'u')}", f"l={first['params']['l']}", f"ng={len(group)}",
             f"ad={eng(totals['ad'], 'p')}", f"as={eng(totals['as'], 'p')}",
             f"pd={eng(totals['pd'], 'u')}", f"ps={eng(totals['ps'], 'u')}"]
    if "pre_layout" in first["params"]:
        words.append(f"pre_layout={first['params']['pre_layout']}")
    return " ".join(words)


def merge(lines):
    """Return the netlist's lines with parallel fingers merged, and the groups."""
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not read")
    devices = {}
    groups = {}
    for index, line in enumerate(lines):
        device = parse_mos(line) if line.strip() else None
        if device:
            devices[index] = device
            groups.setdefault(group_key(device), []).append(index)
    if not devices:
        raise NetlistError("the netlist holds no MOS device")

    out = []
    for index, line in enumerate(lines):
        if index not in devices:
            out.append(line)
            continue
        members = groups[group_key(devices[index])]
        if members[0] == index:
            out.append(merged_line([devices[member] for member in members]))
    return out, [[devices[member] for member in members] for members in groups.values()]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="merge the extracted MOS fingers of each device")
    parser.add_argument("netlist", help="netlist written by signoff extract")
    parser.add_argument("output", help="netlist with one device a switch")
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            lines = handle.read().splitlines()
        out, groups = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(f"* {args.output}: generated by layout/fingers.py from {args.netlist}\n")
        handle.write("\n".join(out) + "\n")
    fingers = sum(len(group) for group in groups)
    print(f"fingers: {fingers} MOS fingers merged into {len(groups)} devices, {args.output}")
    for group in sorted(groups, key=lambda members: members[0]["name"]):
        first = group[0]
        print(f"  {first['model']:14s} g={first['g']:6s} {first['d']}/{first['s']}  {len(group)} fingers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
