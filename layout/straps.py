import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

# Usage: python3 layout/straps.py [--table layout/straps.txt] [--layouts build/layout] [--rst]
# Measures each strap of the table across its cut line in the built GDS, counts the cuts of each via group, and
# fails when any of them carries more than the kit's current density allows.

ROOT = Path(__file__).resolve().parents[1]

# GDS layer and datatype of the drawn layers
LAYERS = {
    "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
    "topmetal1": (126, 0), "topmetal2": (134, 0),
    "cont": (6, 0), "via1": (19, 0), "via2": (29, 0), "via3": (49, 0), "via4": (66, 0),
    "topvia1": (125, 0), "topvia2": (133, 0),
}

# Process specification, maximum current densities, 11 years at 105 C: mA per um of width for metals, mA per cut
# for contacts and vias. Metal1 no wider than 0.36 um carries 0.36 mA whatever its width. TopVia2 has no figure in
# our notes, so it is held to TopVia1's, the smaller cut.
METAL_MA_PER_UM = {"metal1": 1.0, "metal2": 2.0, "metal3": 2.0, "metal4": 2.0, "metal5": 2.0,
                   "topmetal1": 15.0, "topmetal2": 16.0}
NARROW_METAL1_UM = 0.36
NARROW_METAL1_MA = 0.36
CUT_MA = {"cont": 0.3, "via1": 0.4, "via2": 0.4, "via3": 0.4, "via4": 0.4, "topvia1": 1.4, "topvia2": 1.4}

# The PCells draw resistor heads and collector contacts as bars. A bar counts as the square 0.16 um contacts that its
# area holds, since our notes give the contact's limit for the square only.
CONT_UM = 0.16


class StrapError(Exception):
    pass


def metal_limit_ma(layer, width_um):
    if layer not in METAL_MA_PER_UM:
        raise StrapError(f"{layer} is not a metal with a current limit")
    if width_um <= 0:
        raise StrapError(f"{layer} width {width_um} um is not a strap")
    if layer == "metal1" and width_um <= NARROW_METAL1_UM:
        return NARROW_METAL1_MA
    return METAL_MA_PER_UM[layer] * width_um


def cut_limit_ma(layer, count):
    if layer not in CUT_MA:
        raise StrapError(f"{layer} is not a cut layer with a current limit")
    return CUT_MA[layer] * count


# TABLE
# current NAME MA SOURCE
# strap CELL NAME LAYER X1 Y1 X2 Y2 CURRENT SOURCE
# cuts CELL NAME LAYER X1 Y1 X2 Y2 CURRENT SOURCE
# CURRENT is a number in mA, a NAME, or a NAME multiplied or divided by a number (2*unit2, unit2*0.4, unit2/2).

def parse_current(text, currents, where):
    found = re.fullmatch(r"(?:([0-9.]+)\*)?([A-Za-z_][A-Za-z0-9_]*)(?:([*/])([0-9.]+))?|([0-9.]+(?:e[-+]?\d+)?)", text)
    if not found:
        raise StrapError(f"{where}: current '{text}' is neither a number nor a named current")
    factor, name, operator, operand, number = found.groups()
    if number is not None:
        return float(number)
    if name not in currents:
        raise StrapError(f"{where}: no current named {name}")
    value = currents[name] * float(factor or 1)
    if operator == "*":
        value *= float(operand)
    elif operator == "/":
        value /= float(operand)
    return value


def read_table(text):
    currents = {}
    items = []
    for number, line in enumerate(text.splitlines(), 1):
        body = line.split("#", 1)[0].strip()
        if not body:
            continue
        where = f"line {number}"
        words = body.split()
        kind = words[0]
        if kind == "current":
            if len(words) < 4:
                raise StrapError(f"{where}: a current needs a name, a value in mA and its source")
            try:
                currents[words[1]] = float(words[2])
            except ValueError:
                raise StrapError(f"{where}: current {words[2]} is not a number") from None
            continue
        if kind not in ("strap", "cuts"):
            raise StrapError(f"{where}: unknown entry '{kind}'")
        if len(words) < 10:
            raise StrapError(f"{where}: a {kind} needs cell, name, layer, four coordinates, a current and its source")
        cell, name, layer = words[1:4]
        if layer not in LAYERS:
            raise StrapError(f"{where}: unknown layer {layer}")
        try:
            box = [float(word) for word in words[4:8]]
        except ValueError:
            raise StrapError(f"{where}: coordinates {' '.join(words[4:8])} are not numbers") from None
        items.append({"kind": kind, "cell": cell, "name": name, "layer": layer, "box": box,
                      "current_ma": parse_current(words[8], currents, where), "source": " ".join(words[9:]),
                      "line": number})
    if not items:
        raise StrapError("the table holds no strap")
    return items


# MEASUREMENT
def load(gds):
    if not Path(gds).is_file():
        raise StrapError(f"{gds}: no such layout")
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise StrapError(f"{gds}: {len(tops)} top cells, one expected")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def cut_width_um(layout, shapes, box):
    """Length of the cut line that lies on the layer, and the number of separate pieces it crosses."""
    x1, y1, x2, y2 = box
    if x1 != x2 and y1 != y2:
        raise StrapError("a cut line must be horizontal or vertical")
    if x1 == x2 and y1 == y2:
        raise StrapError("a cut line needs two different ends")
    scale = 1.0 / layout.dbu
    edge = db.Edge(round(x1 * scale), round(y1 * scale), round(x2 * scale), round(y2 * scale))
    inside = db.Edges([edge]).inside_part(shapes)
    inside.merge()
    return sum(piece.length() for piece in inside.each()) * layout.dbu, inside.count()


def cut_count(layout, shapes, box, layer):
    x1, y1, x2, y2 = box
    scale = 1.0 / layout.dbu
    area = db.Box(round(min(x1, x2) * scale), round(min(y1, y2) * scale),
                  round(max(x1, x2) * scale), round(max(y1, y2) * scale))
    shapes = shapes.dup()
    shapes.merge_semantics = False
    inside = [cut for cut in shapes.each() if area.contains(cut.bbox().center())]
    if layer != "cont":
        return len(inside)
    square = (CONT_UM / layout.dbu) ** 2
    return sum(max(1, int(cut.area() / square + 1e-6)) for cut in inside)


def judge(items, layouts):
    loaded = {}
    results = []
    for item in items:
        where = f"line {item['line']} ({item['cell']} {item['name']})"
        cell = item["cell"]
        if cell not in loaded:
            loaded[cell] = load(Path(layouts) / f"{cell}.gds")
        layout, top = loaded[cell]
        key = (cell, item["layer"])
        if key not in loaded:
            loaded[key] = region(layout, top, item["layer"])
        shapes = loaded[key]
        result = dict(item)
        if item["kind"] == "strap":
            width, pieces = cut_width_um(layout, shapes, item["box"])
            if width <= 0:
                raise StrapError(f"{where}: the cut line crosses no {item['layer']}")
            result.update(width_um=width, pieces=pieces, limit_ma=metal_limit_ma(item["layer"], width))
        else:
            count = cut_count(layout, shapes, item["box"], item["layer"])
            if count == 0:
                raise StrapError(f"{where}: the box holds no {item['layer']} cut")
            result.update(cuts=count, limit_ma=cut_limit_ma(item["layer"], count))
        result["ratio"] = item["current_ma"] / result["limit_ma"]
        results.append(result)
    return results


# REPORT
def rst(results):
    lines = [".. csv-table::", '   :header: "block", "strap", "layer", "width or cuts", "mA", "limit (mA)", "ratio"', ""]
    for result in results:
        size = f"{result['width_um']:.2f} um" if result["kind"] == "strap" else f"{result['cuts']} cuts"
        lines.append(f"   {result['cell']}, {result['name']}, {result['layer']}, {size}, {result['current_ma']:.3f}, "
                     f"{result['limit_ma']:.3f}, {100 * result['ratio']:.0f}%")
    return "\n".join(lines)


def text(results):
    lines = [f"{'block':<10} {'strap':<28} {'layer':<9} {'size':>11} {'mA':>7} {'limit':>7} {'ratio':>6}"]
    for result in results:
        size = f"{result['width_um']:.2f} um" if result["kind"] == "strap" else f"{result['cuts']} cuts"
        lines.append(f"{result['cell']:<10} {result['name']:<28} {result['layer']:<9} {size:>11} "
                     f"{result['current_ma']:>7.3f} {result['limit_ma']:>7.3f} {100 * result['ratio']:>5.0f}%")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="current density of the drawn blocks' straps")
    parser.add_argument("--table", default=str(ROOT / "layout/straps.txt"))
    parser.add_argument("--layouts", default=str(ROOT / "build/layout"))
    parser.add_argument("--rst", action="store_true", help="print the table as reStructuredText")
    args = parser.parse_args(argv)
    try:
        results = judge(read_table(Path(args.table).read_text()), args.layouts)
    except (StrapError, OSError) as error:
        print(f"straps: {error}", file=sys.stderr)
        return 1
    print(rst(results) if args.rst else text(results))
    over = [result for result in results if result["ratio"] > 1.0]
    for result in over:
        print(f"straps: {result['cell']} {result['name']} carries {result['current_ma']:.3f} mA against "
              f"{result['limit_ma']:.3f} mA allowed", file=sys.stderr)
    worst = max(results, key=lambda result: result["ratio"])
    # The summary goes to stderr under --rst, so the table can be pasted as printed.
    print(f"straps: {len(results)} straps and via groups, worst {worst['cell']} {worst['name']} at "
          f"{100 * worst['ratio']:.0f}%", file=sys.stderr if args.rst else sys.stdout)
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
