import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import gdstk
import numpy

KIT = "ihp-sg13g2"
GRID = 0.001                 # um, the kit's database unit
FINE = 1e-5                  # um, grid of the distance search and the width filter
EPSILON = 1e-6

LAYERS = {
    "activ": "Activ.drawing",
    "psd": "pSD.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "pwell_block": "PWell.block",
    "metal1": "Metal1.drawing",
    "metal2": "Metal2.drawing",
    "metal3": "Metal3.drawing",
    "metal4": "Metal4.drawing",
    "metal5": "Metal5.drawing",
    "topmetal2": "TopMetal2.drawing",
    "ind": "IND.drawing",
}

# WIDE-LINE SPACING (rule, layer, space, width above, parallel run above), all in um, from
# SG13G2 Layout Rules, sections 5.16 Metal1, 5.17 Metal(n) and 5.25 TopMetal2
SPACING = [("M1.e", "metal1", 0.22, 0.3, 1.0), ("M1.f", "metal1", 0.6, 10.0, 10.0)]
for number in range(2, 6):
    SPACING += [(f"M{number}.e", f"metal{number}", 0.24, 0.39, 1.0),
                (f"M{number}.f", f"metal{number}", 0.6, 10.0, 10.0)]
SPACING.append(("TM2.bR", "topmetal2", 5.0, 5.0, 50.0))

LATCHUP_REACH = 20.0         # um, LU.b in SG13G2 Layout Rules, section 7.2.2
ROUND_POINTS = 1000          # per full circle, so a 20 um arc sags by 0.1 nm
PLACES_SHOWN = 20


class RuleError(Exception):
    pass


# KIT LAYER MAP
def kit_layers(kit=KIT, names=LAYERS):
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / kit / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the layer map of kit {kit}: {error}")
    table = {}
    for entry in tree.getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            table[name.strip()] = (int(layer), int(datatype))
    missing = [name for name in names.values() if name not in table]
    if missing:
        raise RuleError(f"layer map {path} has no {', '.join(missing)}")
    return {key: table[name] for key, name in names.items()}


# LAYOUT
def read_layout(path, layers):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except Exception as error:
        raise RuleError(f"{path}: unreadable GDS ({error})")
    # Skip the shapeless cell in which KLayout keeps PCell parameters
    tops = [cell for cell in library.top_level() if cell.name != "$$$CONTEXT_INFO$$$"]
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected exactly one")
    polygons = tops[0].get_polygons()
    if not polygons:
        raise RuleError(f"{path}: empty layout")
    numbers = {number: key for key, number in layers.items()}
    shapes = {key: [] for key in layers}
    for polygon in polygons:
        key = numbers.get((polygon.layer, polygon.datatype))
        if key:
            shapes[key].append(polygon)
    return tops[0], shapes


def merge(polygons):
    return gdstk.boolean(polygons, [], "or") if polygons else []


def subtract(polygons, others):
    return gdstk.boolean(polygons, others, "not") if polygons else []


def bounds(polygons):
    boxes = numpy.array([polygon.bounding_box() for polygon in polygons])
    return boxes[:, 0].min(0), boxes[:, 1].max(0)


# LU.b
def latchup(shapes):
    # Derive N+ active and the substrate tie as the kit's deck does: N+ is Activ without pSD or
    # nSD block, and PWell is everything outside NWell and PWell block.
    not_pwell = shapes["nwell"] + shapes["pwell_block"]
    nactiv = subtract(shapes["activ"], shapes["psd"] + shapes["nsd_block"])
    pactiv = gdstk.boolean(shapes["activ"], shapes["psd"], "and") if shapes["activ"] else []
    islands = subtract(nactiv, not_pwell)
    ptap = merge(subtract(pactiv, not_pwell))
    if not islands:
        return None, 0, []
    if not ptap:
        return -math.inf, len(islands), [[island] for island in islands]

    def uncovered(reach):
        grown = gdstk.offset(ptap, reach, join="round", tolerance=ROUND_POINTS, precision=FINE)
        return [gdstk.boolean(island, grown, "not", precision=FINE) for island in islands]

    # The kit's deck flags only an island with no part within reach of a tie. Every part of an
    # island must be within reach here, which is stricter.
    failing = [rest for rest in uncovered(LATCHUP_REACH) if rest]

    low, (corner_low, corner_high) = 0.0, bounds(islands + ptap)
    high = float(numpy.hypot(*(corner_high - corner_low))) + 1.0
    while high - low > 10 * FINE:
        middle = (low + high) / 2
        if any(uncovered(middle)):
            low = middle
        else:
            high = middle
    return LATCHUP_REACH - high, len(failing), failing


# WIDE-LINE SPACING
def boundary(polygons):
    """Straight boundary pieces per direction, with the cut lines that join holes removed."""
    lines = {}
    for polygon in polygons:
        points = polygon.points
        following = numpy.roll(points, -1, axis=0)
        area = numpy.sum(points[:, 0] * following[:, 1] - following[:, 0] * points[:, 1])
        if area < 0:
            points, following = following[::-1], points[::-1]
        for start, end in zip(points, following):
            direction = end - start
            length = numpy.hypot(*direction)
            if length < EPSILON:
                continue
            unit = direction / length
            sign = 1
            if unit[1] < -EPSILON or (abs(unit[1]) <= EPSILON and unit[0] < 0):
                unit, sign = -unit, -1
            normal = numpy.array([-unit[1], unit[0]])
            key = (round(float(unit[0]), 9) + 0.0, round(float(unit[1]), 9) + 0.0,
                   round(float(normal @ start), 6))
            low, high = sorted((round(float(unit @ start), 6), round(float(unit @ end), 6)))
            lines.setdefault(key, []).append((low, high, sign))

    # An edge along +unit has the shape on its left, so it faces -normal. Opposite edges on one
    # line cancel, which removes the zero-width cuts that gdstk leaves between a hole and its rim.
    pieces = {}
    for (unit_x, unit_y, offset), edges in lines.items():
        events = sorted({value for low, high, _ in edges for value in (low, high)})
        previous_net, start = 0, None
        for left, right in zip(events, events[1:]):
            net = sum(sign for low, high, sign in edges if low <= left and high >= right)
            net = int(numpy.sign(net))
            if net != previous_net:
                if previous_net:
                    pieces.setdefault((unit_x, unit_y), []).append((offset, start, left, -previous_net))
                start = left
            previous_net = net
        if previous_net:
            pieces.setdefault((unit_x, unit_y), []).append((offset, start, events[-1], -previous_net))
    return {direction: numpy.array(rows) for direction, rows in pieces.items()}


def facing_pairs(lower, upper, run):
    """Pairs of a piece facing +normal in lower and one facing -normal in upper beyond it."""
    # Shapes between the two pieces do not shield a pair, unlike KLayout's default, so a pair
    # seen past a short stub still counts.
    pairs = []
    for direction, first in lower.items():
        second = upper.get(direction)
        if second is None:
            continue
        first, second = first[first[:, 3] > 0], second[second[:, 3] < 0]
        if not len(first) or not len(second):
            continue
        gap = second[None, :, 0] - first[:, None, 0]
        start = numpy.maximum(first[:, None, 1], second[None, :, 1])
        end = numpy.minimum(first[:, None, 2], second[None, :, 2])
        for row, column in zip(*numpy.nonzero((gap > EPSILON) & (end - start > run + EPSILON))):
            pairs.append((direction, first[row, 0], second[column, 0], start[row, column], end[row, column]))
    return pairs


def spacing(shapes, layer, space, width, run):
    metal = merge(shapes[layer])
    candidates = subtract(metal, shapes["ind"]) if layer == "topmetal2" else metal
    shrink = width / 2 + GRID / 2
    opened = gdstk.offset(gdstk.offset(candidates, -shrink, precision=FINE), shrink, precision=FINE)
    wide = gdstk.boolean(opened, metal, "and") if opened else []
    if not wide:
        return None, 0, []
    metal_pieces, wide_pieces = boundary(metal), boundary(wide)
    pairs = facing_pairs(wide_pieces, metal_pieces, run) + facing_pairs(metal_pieces, wide_pieces, run)
    unique = {tuple(round(float(value), 6) for value in (*direction, low, high, start, end))
              for direction, low, high, start, end in pairs}
    if not unique:
        return None, 0, []
    margins = sorted((high - low - space, (unit_x, unit_y, low, high, start, end))
                     for unit_x, unit_y, low, high, start, end in unique)
    failing = [place for margin, place in margins if margin < -EPSILON]
    return margins[0][0], len(failing), failing


def spot(unit_x, unit_y, low, high, start, end):
    """Middle of the space between two facing pieces, in layout coordinates."""
    along, across = (start + end) / 2, (low + high) / 2
    return along * unit_x - across * unit_y, along * unit_y + across * unit_x


# REPORT
def main():
    parser = argparse.ArgumentParser(description="Own measurement of LU.b and the wide-line spacing rules.")
    parser.add_argument("gds")
    parser.add_argument("--kit", default=KIT)
    arguments = parser.parse_args()

    try:
        layers = kit_layers(arguments.kit)
        top, shapes = read_layout(arguments.gds, layers)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    cell, total = top.name, 0

    def show(rule, margin, violations):
        text = "none" if margin is None else f"{round(margin, 3) + 0.0:.3f} um"
        print(f"{rule} margin {text} violations {violations}", flush=True)

    margin, violations, failing = latchup(shapes)
    show("LU.b", margin, violations)
    for rest in failing[:PLACES_SHOWN]:
        (x0, y0), (x1, y1) = bounds(rest)
        print(f"LU.b N+ out of reach at ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) in {cell}",
              file=sys.stderr)
    total += violations

    for rule, layer, space, width, run in SPACING:
        margin, violations, failing = spacing(shapes, layer, space, width, run)
        show(rule, margin, violations)
        for place in failing[:PLACES_SHOWN]:
            x, y = spot(*place)
            print(f"{rule} gap {place[3] - place[2]:.3f} um over {place[5] - place[4]:.3f} um "
                  f"at ({x:.3f}, {y:.3f}) in {cell}", file=sys.stderr)
        total += violations

    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
