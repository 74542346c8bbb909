import datetime
import math
import os
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
TGO = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# RULES AND PITCHES
GRID = 0.005
CUT = 0.19
CUT_PITCH = 0.48                # 0.29 space, legal for any array size
CONTACT = 0.16
TOPCUT = 0.42
TAP_H = 1.0
BAR_GAP = 0.40                  # clears the end caps of fingers that belong to the other bar
BAR_H = 0.36
EDGE = 0.30 + BAR_H + BAR_GAP   # tap strip to active, either side of a row
GROUP_GAP = 0.6
BLOCK_GAP = 2.0
WELL_MARGIN = 0.7               # NW.e1 around taps under thick oxide
WELL_SPACE = 4.0                # tail well to vdd well, clears NBL.c for the ring taps
M3_W = 0.5
M3_PITCH = 1.2
SPLIT_GAP = 0.5                 # between the two halves of a cut column
M4_W = 0.8
M4_PITCH = 2.0
M5_W = 1.2
SPACING = {(10, 0): 0.3, (30, 0): 0.3, (50, 0): 0.3, (67, 0): 0.6, (126, 0): 1.64}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def um(value):
    return f"{snap(value):g}u"


# NETLIST
def read_devices(*paths):
    scale = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "f": 1e-9}
    devices = {}
    for path in paths:
        for line in Path(path).read_text().splitlines():
            words = line.split("$")[0].split()
            if not words or not words[0].upper().startswith("X"):
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            entry = {"nodes": nodes[:-1], "model": nodes[-1]}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=")
                    number, suffix = re.fullmatch(r"([-+0-9.eE]+)([unpf]?)", value).groups()
                    entry[key] = float(number) * scale[suffix]
            devices[words[0]] = entry
    return devices


DEVICES = {}


def mos(name):
    entry = DEVICES[name]
    fingers = int(entry.get("ng", 1))
    drain, gate, source, _ = entry["nodes"]
    return {"finger": entry["w"] / fingers, "l": entry["l"], "ng": fingers,
            "d": drain, "g": gate, "s": source}


# KIT CELLS
LIBRARY = gdstk.Library("block")
CELLS = {}


def pcell(name, **params):
    """One kit PCell as a gdstk cell, with its drawn boxes by layer."""
    key = (name, tuple(sorted(params.items())))
    if key not in CELLS:
        layout = pya.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        source = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        cell = LIBRARY.new_cell(f"{name}_{len(CELLS)}")
        boxes = {}
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            # Pins and texts stay out, so that only the top cell's labels name nets
            if info.datatype != 0 or info.layer == 63:
                continue
            shapes = source.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_box() or shape.is_polygon() or shape.is_path():
                    polygon = shape.polygon.transformed(shapes.trans())
                    points = [(p.x / 1000, p.y / 1000)
                              for p in polygon.to_simple_polygon().each_point()]
                    cell.add(gdstk.Polygon(points, info.layer, info.datatype))
                    box = polygon.bbox()
                    boxes.setdefault((info.layer, info.datatype), []).append(
                        (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
                shapes.next()
        CELLS[key] = (cell, boxes)
    return CELLS[key]


def extent(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


# DRAWING
class Drawing:
    def __init__(self, name):
        self.cell = LIBRARY.new_cell(name)
        self.wires = {}
        self.placed = {}

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        return x0, y0, x1, y1

    def wire(self, layer, net, x0, y0, x1, y1):
        box = self.rect(layer, x0, y0, x1, y1)
        self.wires.setdefault(layer, []).append((net, box))

    def place(self, cell, x, y):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y))))

    def label(self, text, layer, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=25))

    def cuts(self, cut, box, size=CUT, pitch=CUT_PITCH, margin=0.05):
        x0, y0, x1, y1 = box[0] + margin, box[1] + margin, box[2] - margin, box[3] - margin
        if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
            raise ValueError(f"no room for {cut} cuts in {box}")
        columns = int((x1 - x0 - size) / pitch + 1e-6) + 1
        rows = int((y1 - y0 - size) / pitch + 1e-6) + 1
        left = (x0 + x1 - (columns - 1) * pitch - size) / 2
        bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
        for i in range(columns):
            for j in range(rows):
                x, y = snap(left + i * pitch), snap(bottom + j * pitch)
                # Where two wires of one net overlap twice, the second array would crowd the first
                bucket = self.placed.setdefault((cut, int(x), int(y)), [])
                if any(abs(x - u) < size + 0.289 and abs(y - v) < size + 0.289 for u, v in bucket):
                    continue
                for dx in (-1, 0, 1):
                    for dy in (-1, 0, 1):
                        self.placed.setdefault((cut, int(x) + dx, int(y) + dy), []).append((x, y))
                self.rect(cut, x, y, x + size, y + size)

    def connect(self):
        """Cut vias wherever wires of one net cross on neighbouring layers."""
        for lower, cut, upper in ((METAL2, VIA2, METAL3), (METAL3, VIA3, METAL4),
                                  (METAL4, VIA4, METAL5)):
            for net, a in self.wires.get(lower, []):
                for other, b in self.wires.get(upper, []):
                    if net != other:
                        continue
                    box = (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))
                    if min(box[2] - box[0], box[3] - box[1]) >= CUT + 0.1:
                        self.cuts(cut, box)

    def check(self):
        """Stop on wires of two nets that touch or sit closer than the layer's spacing."""
        for layer, wires in self.wires.items():
            space = SPACING[layer]
            ordered = sorted(wires, key=lambda item: item[1][0])
            for i, (net, a) in enumerate(ordered):
                for other, b in ordered[i + 1:]:
                    if b[0] - a[2] >= space:
                        break
                    if net == other:
                        continue
                    dx = max(a[0] - b[2], b[0] - a[2], 0)
                    dy = max(a[1] - b[3], b[1] - a[3], 0)
                    if math.hypot(dx, dy) < space - 1e-6:
                        raise RuntimeError(f"layer {layer}: {net} {a} too close to {other} {b}")


TOP = None


def start(name, *netlists):
    """Open the block's top cell and read its devices from its netlists."""
    global TOP
    LIBRARY.name = name
    TOP = Drawing(name)
    DEVICES.update(read_devices(*(ROOT / "spice" / netlist for netlist in netlists)))
    return TOP


def finish():
    """Write the block's GDS into build/gds and print its size."""
    output = ROOT / "build/gds" / f"{TOP.cell.name}.gds"
    output.parent.mkdir(parents=True, exist_ok=True)
    # a fixed time stamp, so the same netlists always give the same file
    LIBRARY.write_gds(output, timestamp=datetime.datetime(2026, 1, 1))
    (left, bottom), (right, top) = TOP.cell.bounding_box()
    print(f"{output.relative_to(ROOT)}: {right - left:.2f} x {top - bottom:.2f} um, "
          f"{(right - left) * (top - bottom):.0f} um2")


# TRANSISTOR ROWS
def unit(fingers, source, drain, gate, flip=False):
    strips = [source if i % 2 == 0 else drain for i in range(fingers + 1)]
    return (strips[::-1] if flip else strips), [gate] * fingers


def dummy(net):
    return [net, net], [("tie", net)]


class Row:
    """Units in one row of fingers, sharing a diffusion wherever their end strips share a net.
    With tall, the strips run up to tall above the row and the tracks spread over that height,
    which leaves room for the vias of fingers too short to carry them. Every gate bar of such a
    row lies below it."""

    def __init__(self, kind, finger, length, units, bottom=(), tall=None):
        self.kind, self.finger, self.length, self.bottom = kind, finger, length, set(bottom)
        self.tall = tall
        self.groups = []
        for strips, gates in units:
            if self.groups and self.groups[-1][0][-1] == strips[0]:
                self.groups[-1][0].extend(strips[1:])
                self.groups[-1][1].extend(gates)
            else:
                self.groups.append((list(strips), list(gates)))
        self.cells = [pcell(kind, w=um(finger * len(gates)), l=um(length), ng=len(gates))
                      for _, gates in self.groups]
        widths = [extent(boxes[ACTIV])[2] for _, boxes in self.cells]
        self.width = sum(widths) + GROUP_GAP * (len(widths) - 1)
        self.nets = list(dict.fromkeys(net for strips, _ in self.groups for net in strips))

    def draw(self, x, y, reach=None):
        strips, fingers, implants = [], [], []
        for (nets, gates), (cell, boxes) in zip(self.groups, self.cells):
            TOP.place(cell, x, y)
            metal = sorted(b for b in boxes[METAL1] if b[1] >= -1e-6 and b[3] <= self.finger + 1e-6)
            poly = sorted(b for b in boxes[GATPOLY])
            if len(metal) != len(nets) or len(poly) != len(gates):
                raise RuntimeError(f"{self.kind}: unexpected strips or fingers")
            strips += [(x + b[0], x + b[2], net) for b, net in zip(metal, nets)]
            fingers += [(x + b[0], x + b[2], gate) for b, gate in zip(poly, gates)]
            for layer in (TGO, PSD):
                if layer in boxes:
                    x0, y0, x1, y1 = extent(boxes[layer])
                    implants.append((layer, x + x0, y + y0, x + x1, y + y1))
            x += extent(boxes[ACTIV])[2] + GROUP_GAP
        top = y + self.finger
        if self.tall:
            self.bottom = {g for _, _, g in fingers if isinstance(g, str)}
            for x0, x1, _ in strips:
                TOP.rect(METAL1, x0, y, x1, y + self.tall)

        # Implant and oxide over the gaps between groups
        for layer in (TGO, PSD):
            boxes = [b[1:] for b in implants if b[0] == layer]
            if boxes:
                TOP.rect(layer, *extent(boxes))

        # Source and drain tracks
        span = self.tall or self.finger
        tracks_per_net = 2 if span >= 10 else 1
        margin = 0.4 if span >= 10 else 0.1
        slots = len(self.nets) * tracks_per_net
        slot = (span - 2 * margin) / slots
        height = min(1.2, slot - 0.3)
        left, right = strips[0][0] - 0.1, strips[-1][1] + 0.1
        if reach:
            left, right = min(left, reach[0]), max(right, reach[1])
        for k in range(slots):
            net = self.nets[k % len(self.nets)]
            y0 = y + margin + k * slot + (slot - height) / 2
            TOP.wire(METAL2, net, left, y0, right, y0 + height)
            for x0, x1, strip_net in strips:
                if strip_net == net:
                    pad = TOP.rect(METAL1, x0 - 0.065, y0, x1 + 0.065, y0 + height)
                    TOP.cuts(VIA1, pad, margin=0.04)

        # Gate bars
        for net in dict.fromkeys(g for _, _, g in fingers if isinstance(g, str)):
            own = [f for f in fingers if f[2] == net]
            x0, x1 = own[0][0], own[-1][1]
            grow = max(0.0, 1.0 - (x1 - x0)) / 2
            x0, x1 = x0 - grow, x1 + grow
            if net in self.bottom:
                b0, b1 = y - BAR_GAP - BAR_H, y - BAR_GAP
                for f in own:
                    TOP.rect(GATPOLY, f[0], b0, f[1], y)
            else:
                b0, b1 = top + BAR_GAP, top + BAR_GAP + BAR_H
                for f in own:
                    TOP.rect(GATPOLY, f[0], top, f[1], b1)
            TOP.rect(GATPOLY, x0, b0, x1, b1)
            TOP.cuts(CONT, (x0 + 0.15, b0, x1 - 0.15, b1), size=CONTACT, pitch=0.5, margin=0.1)
            TOP.rect(METAL1, x0 + 0.15, b0, x1 - 0.15, b1)
            if reach:
                TOP.wire(METAL2, net, min(x0 + 0.15, reach[0]), b0, max(x1 - 0.15, reach[1]), b1)
            else:
                TOP.wire(METAL2, net, x0 + 0.15, b0, x1 - 0.15, b1)
            TOP.cuts(VIA1, (x0 + 0.15, b0, x1 - 0.15, b1))

        # Dummy gates tied to the strips either side, below the row
        for f0, f1, gate in fingers:
            if isinstance(gate, str):
                continue
            left_strip, right_strip = self.neighbours(strips, f0, f1)
            if left_strip[2] != gate[1] or right_strip[2] != gate[1]:
                raise RuntimeError("dummy between strips of another net")
            b0, b1 = y - BAR_GAP - BAR_H, y - BAR_GAP
            TOP.rect(GATPOLY, f0, b0, f1, y)
            centre = (f0 + f1) / 2
            TOP.rect(CONT, centre - CONTACT / 2, (b0 + b1 - CONTACT) / 2,
                     centre + CONTACT / 2, (b0 + b1 + CONTACT) / 2)
            TOP.rect(METAL1, left_strip[0], b0, right_strip[1], b1)
            TOP.rect(METAL1, left_strip[0], b0, left_strip[1], y)
            TOP.rect(METAL1, right_strip[0], b0, right_strip[1], y)

    @staticmethod
    def neighbours(strips, f0, f1):
        left = max((s for s in strips if s[1] <= f0), key=lambda s: s[1])
        right = min((s for s in strips if s[0] >= f1), key=lambda s: s[0])
        return left, right


def matched_rows(kind, a, b, bottom=(), pairs=1):
    """ABBA over BAAB, repeated pairs times, each row holding an equal share of both devices and
    a tied dummy at each end."""
    first, second = mos(a), mos(b)
    if first["ng"] != second["ng"] or first["ng"] % (4 * pairs):
        raise ValueError(f"{a} and {b} need equal finger counts divisible by {4 * pairs}")
    quarter = first["ng"] // (4 * pairs)
    rows = []
    for _ in range(pairs):
        for outer, inner in ((first, second), (second, first)):
            ends = (outer["s"], outer["d"], outer["g"])
            units = [dummy(outer["s"]), unit(quarter, *ends),
                     unit(2 * quarter, inner["s"], inner["d"], inner["g"]),
                     unit(quarter, *ends, flip=True), dummy(outer["s"])]
            rows.append(Row(kind, first["finger"], first["l"], units, bottom))
    return rows


def chopper_rows(kind, names, count=2):
    """A chopper's switches as single fingers in count rows, taken in turn round the ring in
    which each switch shares a net with the next, so that neighbouring fingers share their
    diffusion wherever the nets allow. The order runs on from row to row and the upper rows
    mirror the lower ones, which gives every switch the same finger count and one common
    centroid. A tied dummy ends each row, and the last switch's gate has its bar below."""
    devices = [mos(name) for name in names]
    if len({(d["finger"], d["l"], d["ng"]) for d in devices}) != 1:
        raise ValueError(f"{names} differ in size")

    def orient(device, net):
        """Source and drain strips, the one on net first where the device has it."""
        if device["d"] == net and device["s"] != net:
            return [device["d"], device["s"]]
        return [device["s"], device["d"]]

    ring, net = [], devices[0]["s"]
    while len(ring) < len(devices):
        rest = [k for k in range(len(devices)) if k not in ring]
        ring.append(next((k for k in rest if net in (devices[k]["s"], devices[k]["d"])), rest[0]))
        net = orient(devices[ring[-1]], net)[1]
    fingers = [devices[ring[k % len(ring)]] for k in range(len(ring) * devices[0]["ng"] // 2)]
    per_row = 2 * len(fingers) // count
    if devices[0]["ng"] % 2 or count % 2 or per_row * count != 2 * len(fingers):
        raise ValueError(f"{names}: {2 * len(fingers)} fingers do not fill {count} rows")
    lower = [fingers[k:k + per_row] for k in range(0, len(fingers), per_row)]
    rows = []
    for order in lower + [row[::-1] for row in lower[::-1]]:
        first, second = order[0], order[1]
        net = first["s"] if first["d"] in (second["s"], second["d"]) else first["d"]
        units = []
        for device in order:
            strips = orient(device, net)
            units.append((strips, [device["g"]]))
            net = strips[1]
        units = [dummy(units[0][0][0])] + units + [dummy(units[-1][0][-1])]
        rows.append(Row(kind, devices[0]["finger"], devices[0]["l"], units, [devices[-1]["g"]]))
    return rows


def split_rows(kind, name, count=2):
    """One device in parallel rows, no dummies."""
    entry = mos(name)
    sizes = [entry["ng"] // count + (1 if k < entry["ng"] % count else 0) for k in range(count)]
    return [Row(kind, entry["finger"], entry["l"], [unit(n, entry["s"], entry["d"], entry["g"])])
            for n in sizes if n]


# TAPS, COLUMNS AND BANDS
def pmos_well(band, x1):
    """Ties on vdd at the band's tap rows, and the N-well and thick oxide over the band."""
    for y in band.taps:
        tap("ntap1", "vdd", 0.0, x1, y)
    for layer in (NWELL, TGO):
        TOP.rect(layer, -WELL_MARGIN, band.y - WELL_MARGIN, x1 + WELL_MARGIN,
                 band.top + WELL_MARGIN)


def tap(kind, net, x0, x1, y):
    cell, _ = pcell(kind, w=um(x1 - x0), l=um(TAP_H))
    TOP.place(cell, x0, y)
    TOP.wire(METAL2, net, x0 + 0.3, y + 0.3, x1 - 0.3, y + TAP_H - 0.3)
    TOP.cuts(VIA1, (x0 + 0.3, y + 0.3, x1 - 0.3, y + TAP_H - 0.3))


def side_tap(kind, x, y0, y1):
    """A tap across the ends of a row, joined on Metal1 to the strips above and below."""
    cell, _ = pcell(kind, w=um(TAP_H), l=um(y1 - y0 - 0.8))
    TOP.place(cell, x, y0 + 0.4)
    TOP.rect(METAL1, x + 0.16, y0 - 0.2, x + TAP_H - 0.16, y1 + 0.2)


def columns(pattern, x0, x1, y0, y1, swap=None, split=None):
    """Metal3 columns across a block. With swap, the right half mirrors the left half with the
    nets of the two matched devices exchanged, so each of them sees the same wiring. An entry
    of two nets is a column cut at split, lower net first."""
    count = int((x1 - x0 - M3_W) / M3_PITCH) + 1
    if swap:
        count -= count % 2
    left = (x0 + x1 - (count - 1) * M3_PITCH - M3_W) / 2
    for k in range(count):
        mirrored = swap and k >= count // 2
        entry = pattern[((count - 1 - k) if mirrored else k) % len(pattern)]
        lower, upper = entry if isinstance(entry, tuple) else (entry, entry)
        if mirrored:
            lower, upper = swap.get(lower, lower), swap.get(upper, upper)
        x = left + k * M3_PITCH
        if lower == upper:
            TOP.wire(METAL3, lower, x, y0, x + M3_W, y1)
        else:
            TOP.wire(METAL3, lower, x, y0, x + M3_W, split - SPLIT_GAP / 2)
            TOP.wire(METAL3, upper, x, split + SPLIT_GAP / 2, x + M3_W, y1)


def block(rows, pattern, swap=None, lower=None, width=0.0):
    """Rows of one block, bottom first. With lower, the first lower rows are a second block
    stacked under the rest, and two-net pattern entries split their columns between the two.
    width widens a block of short rows, so that its columns reach every net of the pattern."""
    return rows, pattern, swap, lower, width


class Band:
    """Rows of blocks between tap strips at the bottom, between rows and at the top."""

    def __init__(self, y, rows_high, finger):
        self.y, self.finger = y, finger
        self.pitch = finger + 2 * EDGE + TAP_H
        self.taps = [y + k * self.pitch for k in range(rows_high + 1)]
        self.rows = [t + TAP_H + EDGE for t in self.taps[:-1]]
        self.top = self.taps[-1] + TAP_H
        self.tracks = {}

    def track(self, net, index):
        y = self.y + 1.5 + index * M4_PITCH
        if y + M4_W / 2 > self.top:
            raise ValueError(f"track {index} for {net} lies above the band")
        self.tracks[net] = y

    def place(self, blocks, x):
        for rows, pattern, swap, lower, least in blocks:
            if len(rows) != len(self.rows):
                raise ValueError(f"{len(rows)} rows for a band of {len(self.rows)}")
            width = max([least] + [row.width for row in rows])
            for row, y in zip(rows, self.rows):
                row.draw(x + (width - row.width) / 2, y, reach=(x, x + width))
            split = self.taps[lower] + TAP_H / 2 if lower else None
            columns(pattern, x, x + width, self.y, self.top, swap, split)
            x += width + BLOCK_GAP
        return x - BLOCK_GAP


def m4(net, y, x0, x1):
    TOP.wire(METAL4, net, x0, y - M4_W / 2, x1, y + M4_W / 2)


def tracks(bands, trunks, reach, spans):
    """Each band's Metal4 track of a net, from its Metal3 columns to its trunk and the reach
    points given for it, with the track's height noted in spans."""
    for band in bands:
        for net, y in band.tracks.items():
            xs = [x for n, b in TOP.wires[METAL3] for x in (b[0], b[2])
                  if n == net and b[1] <= y - 0.4 and b[3] >= y + 0.4]
            if net in trunks:
                xs += [trunks[net] - M5_W / 2, trunks[net] + M5_W / 2]
            xs += reach.get((band, net), [])
            if not xs:
                raise RuntimeError(f"track {net} meets nothing")
            m4(net, y, min(xs), max(xs))
            spans.setdefault(net, []).append(y)


def trunk(net, x, y0, y1):
    TOP.wire(METAL5, net, x - M5_W / 2, y0 - M4_W, x + M5_W / 2, y1 + M4_W)


