import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from placement import (  # noqa: E402
    ACTIV, CONT, CONTACT, GATPOLY, METAL1, METAL2, METAL3, NWELL, TGO, VIA1, BAR_GAP, BAR_H,
    EDGE, M3_W, TAP_H, WELL_MARGIN, DEVICES, extent, finish, mos, pcell, start, tap, um)

TOP = start("pdctl", "pdctl.spice")

DEVICE_GAP = 1.2
WELL_GAP = 2.0      # thick oxide of the NMOS side to the PMOS well
TRACK_H = 0.4
TRACK_PITCH = 0.9
TRACKS = ["vss", "lowmid", "schmitt", "pd", "pre", "drive", "en", "enb", "highmid", "vdd"]

# Every device stands on one line, NMOS then PMOS, with its gate strap below and its source
# and drain strips running up on Metal1 into a channel of one Metal2 track a net. The devices
# are too narrow for the tracks inside the fingers that the core's rows use.
nmos = [name for name, entry in DEVICES.items() if entry["model"] == "sg13_hv_nmos"]
pmos = [name for name, entry in DEVICES.items() if entry["model"] == "sg13_hv_pmos"]
device_y = TAP_H + EDGE
tallest = max(mos(name)["finger"] for name in DEVICES)
channel_y = device_y + tallest + 1.5
track_y = {net: channel_y + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
pads = {net: [] for net in TRACKS}


def draw(name, x):
    """Place one device at x, strap its gate and run its strips to their tracks."""
    device = mos(name)
    kind = "nmosHV" if DEVICES[name]["model"] == "sg13_hv_nmos" else "pmosHV"
    cell, boxes = pcell(kind, w=um(device["finger"] * device["ng"]), l=um(device["l"]),
                        ng=device["ng"])
    TOP.place(cell, x, device_y)
    finger = device["finger"]
    strips = sorted(b for b in boxes[METAL1] if b[1] >= -1e-6 and b[3] <= finger + 1e-6)
    poly = sorted(boxes[GATPOLY])
    nets = [device["s"] if k % 2 == 0 else device["d"] for k in range(len(strips))]
    if len(strips) != device["ng"] + 1 or len(poly) != device["ng"]:
        raise RuntimeError(f"{name}: unexpected strips or fingers")

    # strips up to the channel
    for box, net in zip(strips, nets):
        x0, x1 = x + box[0], x + box[2]
        y = track_y[net]
        TOP.rect(METAL1, x0, device_y + finger - 0.2, x1, y + TRACK_H)
        pad = TOP.rect(METAL1, x0 - 0.065, y, x1 + 0.065, y + TRACK_H)
        TOP.cuts(VIA1, pad, margin=0.04)
        pads[net].append(pad)

    # gate strap below
    g0, g1 = x + poly[0][0], x + poly[-1][2]
    grow = max(0.0, 1.0 - (g1 - g0)) / 2
    g0, g1 = g0 - grow, g1 + grow
    b0, b1 = device_y - BAR_GAP - BAR_H, device_y - BAR_GAP
    for box in poly:
        TOP.rect(GATPOLY, x + box[0], b0, x + box[2], device_y)
    TOP.rect(GATPOLY, g0, b0, g1, b1)
    TOP.cuts(CONT, (g0 + 0.15, b0, g1 - 0.15, b1), size=CONTACT, pitch=0.5, margin=0.1)
    TOP.rect(METAL1, g0 + 0.15, b0, g1 - 0.15, b1)
    TOP.wire(METAL2, device["g"], g0 + 0.15, b0, g1 - 0.15, b1)
    TOP.cuts(VIA1, (g0 + 0.15, b0, g1 - 0.15, b1))
    centre = (g0 + g1) / 2
    TOP.wire(METAL3, device["g"], centre - M3_W / 2, b0, centre + M3_W / 2,
             track_y[device["g"]] + TRACK_H)
    return x + extent(boxes[ACTIV])[2]


# NMOS SIDE
x_n0 = TAP_H + WELL_MARGIN
x = x_n0
for name in nmos:
    x = draw(name, x) + DEVICE_GAP
x_n1 = x - DEVICE_GAP
tap("ptap1", "vss", 0.0, x_n1 + TAP_H + WELL_MARGIN, 0.0)
TOP.rect(TGO, -WELL_MARGIN, -WELL_MARGIN, x_n1 + TAP_H + 2 * WELL_MARGIN,
         device_y + tallest + WELL_MARGIN)

# PMOS SIDE IN THE VDD WELL
well_x0 = x_n1 + TAP_H + 3 * WELL_MARGIN + WELL_GAP
x_p0 = well_x0 + WELL_MARGIN + TAP_H + WELL_MARGIN
x = x_p0
for name in pmos:
    x = draw(name, x) + DEVICE_GAP
x_p1 = x - DEVICE_GAP
well_x1 = x_p1 + TAP_H + 2 * WELL_MARGIN
tap("ntap1", "vdd", well_x0 + WELL_MARGIN, well_x1 - WELL_MARGIN, 0.0)
for layer in (NWELL, TGO):
    TOP.rect(layer, well_x0, -WELL_MARGIN, well_x1, device_y + tallest + WELL_MARGIN)

# TIES TO THEIR TRACKS
for net, x in (("vss", TAP_H / 2), ("vdd", well_x1 - WELL_MARGIN - TAP_H / 2)):
    TOP.wire(METAL3, net, x - M3_W / 2, 0.3, x + M3_W / 2, track_y[net] + TRACK_H)

# CHANNEL
for net, y in track_y.items():
    xs = [v for box in pads[net] for v in (box[0], box[2])]
    xs += [v for n, box in TOP.wires[METAL3] if n == net for v in (box[0], box[2])]
    if not xs:
        raise RuntimeError(f"track {net} meets nothing")
    TOP.wire(METAL2, net, min(xs) - 0.1, y, max(xs) + 0.1, y + TRACK_H)

TOP.connect()
TOP.check()

# LABELS
for net in ("vdd", "vss", "pd", "en", "enb"):
    left = min(box[0] for n, box in TOP.wires[METAL2]
               if n == net and abs(box[1] - track_y[net]) < 1e-3)
    TOP.label(net, METAL2, left + 0.2, track_y[net] + TRACK_H / 2)

finish()
