import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from placement import (  # noqa: E402
    METAL1, METAL2, METAL3, METAL4, PSD, TGO, VIA1, WELL_MARGIN, DEVICES, Band, block, extent,
    finish, pcell, split_rows, start, tap, um)

TOP = start("divider", "divider.spice")

RES_GAP = 1.6       # implant edge to implant edge, as beside the core's mirrors
PAD = 1.5           # Metal2 beyond each contact bar
DROP_W = 2.0        # Metal3 that carries the divider current
WIDE_W = 1.6        # Metal4 tracks of the divider current

# SWITCH BAND
# Two rows of 60 fingers with tie strips below, between and above. The band sits under the
# right half of the array, so that the drops from Rg's foot and the left dummy pass beside it.
switch = split_rows("nmosHV", "Xswitch", 2)
resistors = [name for name, entry in DEVICES.items() if entry["model"] == "rppd"]
if len({(DEVICES[name]["w"], DEVICES[name]["l"]) for name in resistors}) != 1:
    raise RuntimeError("the array needs equal half units")
unit_cell, unit_boxes = pcell("rppd", w=um(DEVICES[resistors[0]]["w"]),
                              l=um(DEVICES[resistors[0]]["l"]), b=0)
implant = extent(unit_boxes[PSD])
pitch = implant[2] - implant[0] + RES_GAP
column_x = [-implant[0] + k * pitch for k in range(len(resistors))]
centre = [x + (unit_boxes[METAL1][0][0] + unit_boxes[METAL1][0][2]) / 2 for x in column_x]
foot = next(k for k, name in enumerate(resistors) if "bottom" in DEVICES[name]["nodes"])

band = Band(0.0, 2, switch[0].finger)
block_x = centre[foot] + DROP_W / 2 + 3.0
if block_x + switch[0].width > centre[-1] - DROP_W / 2 - 3.0:
    raise RuntimeError("the switch does not fit between the drops")
x_end = band.place([block(switch, ["sgnd", "bottom", "sgnd", "bottom", "en"])], block_x)
tap_x0, tap_x1 = block_x - WELL_MARGIN - 1.0, x_end + WELL_MARGIN + 1.0
for y in band.taps:
    tap("ptap1", "vss", tap_x0, tap_x1, y)
TOP.rect(TGO, tap_x0 - WELL_MARGIN, band.y - WELL_MARGIN, tap_x1 + WELL_MARGIN,
         band.top + WELL_MARGIN)

# RESISTOR ARRAY
# Each half unit takes the orientation that puts the net it shares with its left neighbour on
# the same side, so that series neighbours join by a short Metal2 bridge.
res_y = band.top + 4.0
low_bar, high_bar = sorted(unit_boxes[METAL1], key=lambda box: box[1])
ends = []
previous = {}
for name, x in zip(resistors, column_x):
    first, second = DEVICES[name]["nodes"][:2]
    if previous.get("top") in (first, second):
        top_net = previous["top"]
        bottom_net = second if first == top_net else first
    elif previous.get("bottom") in (first, second):
        bottom_net = previous["bottom"]
        top_net = second if first == bottom_net else first
    else:
        bottom_net, top_net = first, second
    previous = {"top": top_net, "bottom": bottom_net}
    TOP.place(unit_cell, x, res_y)
    low = (x + low_bar[0], res_y + low_bar[1], x + low_bar[2], res_y + low_bar[3])
    high = (x + high_bar[0], res_y + high_bar[1], x + high_bar[2], res_y + high_bar[3])
    TOP.wire(METAL2, bottom_net, low[0], low[1] - PAD, low[2], low[3])
    TOP.wire(METAL2, top_net, high[0], high[1], high[2], high[3] + PAD)
    TOP.cuts(VIA1, low)
    TOP.cuts(VIA1, high)
    ends.append({"bottom": (bottom_net, low), "top": (top_net, high)})

# Series neighbours
for left, right in zip(ends, ends[1:]):
    for side in ("bottom", "top"):
        net, box = left[side]
        if net == right[side][0] and net != "sgnd":
            y0, y1 = (box[1] - PAD, box[3]) if side == "bottom" else (box[1], box[3] + PAD)
            TOP.wire(METAL2, net, box[2], y0, right[side][1][0], y1)

# The two halves of Rf meet above the array
jumps = {}
for index, end in enumerate(ends):
    jumps.setdefault(end["top"][0], []).append(index)
jumps = {net: found for net, found in jumps.items()
         if net != "sgnd" and len(found) == 2 and found[1] - found[0] > 1}
jump_y = res_y + high_bar[3] + PAD + 1.0
for net, (left, right) in jumps.items():
    for index in (left, right):
        box = ends[index]["top"][1]
        TOP.wire(METAL2, net, box[0], box[3], box[0] + DROP_W, jump_y + DROP_W)
    TOP.wire(METAL2, net, ends[left]["top"][1][0], jump_y, ends[right]["top"][1][0] + DROP_W,
             jump_y + DROP_W)

# DROPS TO THE SWITCH
# Both ends of each dummy and the foot of Rg reach the band's Metal4 tracks on Metal3.
tracks = {"sgnd": (band.y + 1.5, WIDE_W), "en": (band.y + 3.5, 0.8),
          "bottom": (band.y + 5.5, WIDE_W)}
drops = {"sgnd": [0, len(resistors) - 1], "bottom": [foot]}
for net, indices in drops.items():
    y, width = tracks[net]
    for index in indices:
        top = ends[index]["top"][1][3] + PAD if net == "sgnd" else ends[index]["bottom"][1][3]
        TOP.wire(METAL3, net, centre[index] - DROP_W / 2, y - width / 2,
                 centre[index] + DROP_W / 2, top)
for net, (y, width) in tracks.items():
    xs = [x for n, box in TOP.wires[METAL3] for x in (box[0], box[2])
          if n == net and box[1] <= y - width / 2 and box[3] >= y + width / 2]
    TOP.wire(METAL4, net, min(xs), y - width / 2, max(xs), y + width / 2)

TOP.connect()
TOP.check()

# LABELS
TOP.label("out", METAL2, centre[1], ends[1]["bottom"][1][1] - PAD / 2)
fb = next(index for index, end in enumerate(ends) if end["bottom"][0] == "fb")
TOP.label("fb", METAL2, column_x[fb] + 10.0 + RES_GAP / 2, ends[fb]["bottom"][1][1] - PAD / 2)
for net in ("sgnd", "en"):
    left = min(box[0] for n, box in TOP.wires[METAL4] if n == net)
    TOP.label(net, METAL4, left + 0.4, tracks[net][0])
TOP.label("vss", METAL2, tap_x0 + 0.8, band.y + 0.5)

finish()
