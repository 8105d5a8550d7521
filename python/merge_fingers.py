import re
import sys
from pathlib import Path

from ldmeas import MeasureError
from ldmeas.spice import logical_lines

# Usage: python3 python/merge_fingers.py SCHEMATIC EXTRACTED OUT
#
# Magic extracts a multi-finger MOS as one device a finger, so the cascodes come out as 60 and 300 PSP instances
# where the schematic has ten. Each group of parallel fingers is written back as the schematic's instances, with
# the fingers' own junction areas and perimeters summed, and every other line (capacitors included) is kept.

MOS = re.compile(r"^sg13_(lv|hv)_(n|p)mos$", re.I)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


def value(text):
    found = NUMBER.match(text.strip())
    if not found:
        raise MeasureError(f"not a number: {text}")
    number, suffix = found.groups()
    return float(number) * SUFFIX.get((suffix or "").lower(), 1.0)


def device(line):
    """Name, nodes (d g s b), model and parameters of a kit MOS line, or None for any other line."""
    words = line.split()
    if not words or words[0][0].lower() != "x":
        return None
    head = [word for word in words[1:] if "=" not in word]
    if len(head) != 5 or not MOS.match(head[4]):
        return None
    params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    return words[0], [node.lower() for node in head[:4]], head[4].lower(), params


def key(nodes, model, length):
    """Fingers are parallel when their gate, bulk, model and length agree and their drain and source are the same pair."""
    drain, gate, source, bulk = nodes
    return model, gate, bulk, frozenset((drain, source)), round(length * 1e9)


def schematic_devices(text):
    devices = {}
    for line in logical_lines(text):
        found = device(line)
        if found is None:
            continue
        name, nodes, model, params = found
        where = key(nodes, model, value(params["l"]))
        if where in devices:
            raise MeasureError(f"{name} is in parallel with {devices[where]['name']}; the merge needs one device a group")
        devices[where] = {"name": name, "nodes": nodes, "model": model, "w": value(params["w"]),
                          "l": params["l"], "ng": int(value(params.get("ng", "1"))), "m": int(value(params.get("m", "1")))}
    return devices


def merged(schematic, extracted):
    """The extracted netlist with each group of parallel MOS fingers written as the schematic's instances."""
    wanted = schematic_devices(schematic)
    groups, kept = {}, []
    for line in logical_lines(extracted):
        found = device(line)
        if found is None:
            kept.append(line)
            continue
        name, nodes, model, params = found
        where = key(nodes, model, value(params["l"]))
        if where not in wanted:
            raise MeasureError(f"{name} ({' '.join(nodes)} {model}) has no device in the schematic")
        if where not in groups:
            groups[where] = []
            kept.append(where)
        groups[where].append((nodes, params))

    lines = []
    for item in kept:
        if isinstance(item, str):
            lines.append(item)
            continue
        lines += instances(wanted[item], groups[item])
    return "\n".join(lines) + "\n"


def instances(target, fingers):
    """The schematic's m instances of w and ng fingers, sharing the fingers' drain and source areas equally."""
    drain, gate, source, bulk = target["nodes"]
    width = sum(value(params["w"]) for _, params in fingers)
    if abs(width - target["w"] * target["m"]) > 0.01 * target["w"] * target["m"]:
        raise MeasureError(f"{target['name']}: the layout's fingers are {width * 1e6:.4g} um wide in all, the schematic's "
                           f"{target['w'] * target['m'] * 1e6:.4g} um")
    if len(fingers) != target["ng"] * target["m"]:
        raise MeasureError(f"{target['name']}: the layout has {len(fingers)} fingers, the schematic "
                           f"{target['ng'] * target['m']}")
    area, perimeter = {drain: 0.0, source: 0.0}, {drain: 0.0, source: 0.0}
    for nodes, params in fingers:
        for node, side in ((nodes[0], "d"), (nodes[2], "s")):
            area[node] += value(params.get(f"a{side}", "0"))
            perimeter[node] += value(params.get(f"p{side}", "0"))
    count = target["m"]
    return [f"{target['name']}_{index} {drain} {gate} {source} {bulk} {target['model']} w={target['w']:.6g} "
            f"l={target['l']} ng={target['ng']} ad={area[drain] / count:.6g} as={area[source] / count:.6g} "
            f"pd={perimeter[drain] / count:.6g} ps={perimeter[source] / count:.6g} pre_layout=0"
            for index in range(count)]


def main(arguments):
    if len(arguments) != 3:
        print("usage: merge_fingers.py SCHEMATIC EXTRACTED OUT", file=sys.stderr)
        return 2
    try:
        schematic, extracted = (Path(name) for name in arguments[:2])
        for path in (schematic, extracted):
            if not path.is_file():
                raise MeasureError(f"{path}: no such file")
        text = merged(schematic.read_text(), extracted.read_text())
    except MeasureError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    Path(arguments[2]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
