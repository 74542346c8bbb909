import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from placement import (  # noqa: E402
    ACTIV, BAR_GAP, BAR_H, CONT, CONTACT, GATPOLY, METAL1, METAL2, PSD, VIA1, METAL3, NWELL, TGO,
    METAL4, METAL5, TOPVIA1, TOPMETAL1, TOPCUT, TAP_H, EDGE, WELL_MARGIN, WELL_SPACE, M3_W,
    M3_PITCH, M4_PITCH, M5_W, DEVICES, Band, block, chopper_rows, columns, extent, finish, m4,
    matched_rows, mos, pcell, pmos_well, side_tap, split_rows, start, tap, tracks, trunk, um)

TOP = start("core", "stage1.spice", "stage2.spice")

# STAGE 1 AND 2 BLOCKS
sinks = matched_rows("nmosHV", "XMsa", "XMsb", pairs=2)
cascodes = matched_rows("nmosHV", "XMca", "XMcb", pairs=2)
leveller = split_rows("nmosHV", "XMcl", 4)
output_n = split_rows("nmosHV", "XMn", 4)
pair = matched_rows("pmosHV", "XMa", "XMb", bottom=[mos("XMb")["g"]])
mirrors = matched_rows("pmosHV", "XMma", "XMmb")
cascodes_p = matched_rows("pmosHV", "XMpa", "XMpb")
load = split_rows("pmosHV", "XMl", 4)
tail_source = split_rows("pmosHV", "XMt", 4)
tail_cascode = split_rows("pmosHV", "XMtc", 4)
clamp = split_rows("nmosHV", "XMoff", 1)[0]

# CHOPPERS
# Each chopper stands beside the devices whose nets it swaps, in as many rows as they take, so
# that its switches see the same gradients as the pair, the sinks or the mirror.
INPUT = ["XSia", "XSib", "XSic", "XSid"]
FOLDING = ["XSfa", "XSfb", "XSfc", "XSfd"]
MIRROR = ["XSma", "XSmb", "XSmc", "XSmd"]
inputs = chopper_rows("nmosHV", INPUT, len(pair))
folding = chopper_rows("nmosHV", FOLDING, len(sinks))
switches_p = chopper_rows("pmosHV", MIRROR, len(mirrors + cascodes_p))
DRAWN = {"XMsa", "XMsb", "XMca", "XMcb", "XMcl", "XMn", "XMa", "XMb", "XMma", "XMmb", "XMpa",
         "XMpb", "XMl", "XMt", "XMtc", "XMoff"} | set(INPUT + FOLDING + MIRROR)


def chopper_pattern(names):
    """First switch's source and drain, then the phases. The mirrored columns bring the rest."""
    first = mos(names[0])
    return [first["s"], first["d"]] + list(dict.fromkeys(mos(name)["g"] for name in names))


# Nets of matched devices, exchanged in the mirrored half of their Metal3 columns
SWAP = {}
for a, b in (("XMa", "XMb"), ("XMsa", "XMsb"), ("XMma", "XMmb"), ("XMpa", "XMpb"),
             INPUT[:2], FOLDING[:2], MIRROR[:2]):
    for key in ("d", "g", "s"):
        first, second = mos(a)[key], mos(b)[key]
        if first != second:
            for net, other in ((first, second), (second, first)):
                if SWAP.setdefault(net, other) != other:
                    raise RuntimeError(f"{net} swaps with both {SWAP[net]} and {other}")

# Substrate ties, kept for the clamp's spacing check
PTAPS = []


def ptap(x0, x1, y):
    tap("ptap1", "vss", x0, x1, y)
    PTAPS.append((x0, y, x1, y + TAP_H))


# NMOS BAND
sink_a, sink_b = mos("XMsa"), mos("XMsb")
cascode_a, cascode_b = mos("XMca"), mos("XMcb")
level = mos("XMcl")
output = mos("XMn")
nmos = Band(0.0, 4, max(r.finger for r in sinks + folding + cascodes + leveller + output_n))
x_nmos = nmos.place([
    block(sinks, [sink_a["s"], sink_a["d"], sink_a["g"], sink_b["d"]], SWAP),
    block(folding, chopper_pattern(FOLDING), SWAP),
    block(cascodes, [cascode_a["s"], cascode_a["d"], cascode_a["g"], cascode_b["d"],
                     cascode_b["s"]]),
    block(leveller, [level["s"], level["g"], level["d"]], width=3 * M3_PITCH),
    block(output_n, [output["d"], output["g"], output["s"], output["d"]])], 1.0 + WELL_MARGIN)
x_nmos += WELL_MARGIN + 1.0
for y in nmos.taps:
    ptap(0.0, x_nmos, y)
TOP.rect(TGO, -WELL_MARGIN, nmos.y - WELL_MARGIN, x_nmos + WELL_MARGIN, nmos.top + WELL_MARGIN)

# PAIR BAND
pair_band = Band(nmos.top + 3.0, 2, max(r.finger for r in pair + inputs))

# Degeneration resistors
# Each resistor is drawn as two halves in parallel, crosswise (A B over B A), with the vdd heads
# of both rows meeting in the middle. LVS merges parallel rppd by adding w, and the halves keep
# the resistance because their head resistance scales with 1/w too.
halves = {}
for name in ("XRa", "XRb"):
    entry = DEVICES[name]
    halves[name] = (entry["nodes"][0], entry["nodes"][1],
                    pcell("rppd", w=um(entry["w"] / 2), l=um(entry["l"]), b=0))
body = extent(halves["XRa"][2][1][PSD])
heads = sorted(halves["XRa"][2][1][METAL1], key=lambda b: b[1])
pitch_x, pitch_y = body[2] - body[0] + 1.6, body[3] - body[1] + 1.6
res_x0 = -body[0]
res_y0 = pair_band.y + (pair_band.top - pair_band.y - pitch_y - body[3] + body[1]) / 2 - body[1]
res_bottom, res_top = res_y0 + heads[0][1], res_y0 + pitch_y + heads[1][3]
supply = halves["XRa"][0]
for row, names in enumerate((("XRa", "XRb"), ("XRb", "XRa"))):
    for column, name in enumerate(names):
        top_net, end_net, (cell, _) = halves[name]
        x, y = res_x0 + column * pitch_x, res_y0 + row * pitch_y
        TOP.place(cell, x, y)
        for k, (x0, y0, x1, y1) in enumerate(heads):
            TOP.wire(METAL2, end_net if k == row else top_net, x + x0, y + y0, x + x1, y + y1)
            TOP.cuts(VIA1, (x + x0, y + y0, x + x1, y + y1))
        centre = x + (heads[0][0] + heads[0][2]) / 2 + (row - 0.5)
        TOP.wire(METAL3, end_net, centre - M3_W / 2, res_bottom, centre + M3_W / 2, res_top)
TOP.wire(METAL2, supply, res_x0 + heads[1][0], res_y0 + heads[1][1],
         res_x0 + pitch_x + heads[1][2], res_y0 + pitch_y + heads[0][3])
supply_x = body[2] - body[0] + 0.8
TOP.wire(METAL3, supply, supply_x - M3_W / 2, res_bottom, supply_x + M3_W / 2, res_top)
res_x1 = 2 * pitch_x - 1.6

# Input pair in its own well on tail
ring_x0 = res_x1 + 2.0 + WELL_MARGIN
pair_width = max(r.width for r in pair)
ring_x1 = ring_x0 + 2 * (TAP_H + WELL_MARGIN) + pair_width
pair_a, pair_b = mos("XMa"), mos("XMb")
pair_band.place([block(pair, [pair_a["s"], pair_a["d"], pair_a["g"], pair_a["s"], pair_b["g"],
                              pair_b["d"]], SWAP)], ring_x0 + TAP_H + WELL_MARGIN)
for y in pair_band.taps:
    tap("ntap1", pair_a["s"], ring_x0, ring_x1, y)
for low, high in zip(pair_band.taps, pair_band.taps[1:]):
    for x in (ring_x0, ring_x1 - TAP_H):
        side_tap("ntap1", x, low + TAP_H, high)
for layer in (NWELL, TGO):
    TOP.rect(layer, ring_x0 - WELL_MARGIN, pair_band.y - WELL_MARGIN,
             ring_x1 + WELL_MARGIN, pair_band.top + WELL_MARGIN)

# Input switches, their ties as far from the well as the NMOS band's top strip
switch_x0 = ring_x1 + WELL_MARGIN + 2.3
switch_x1 = pair_band.place([block(inputs, ["vss"] + chopper_pattern(INPUT), SWAP)],
                            switch_x0 + 1.0 + WELL_MARGIN) + WELL_MARGIN + 1.0
for y in pair_band.taps:
    ptap(switch_x0, switch_x1, y)
TOP.rect(TGO, switch_x0 - WELL_MARGIN, pair_band.y - WELL_MARGIN, switch_x1 + WELL_MARGIN,
         pair_band.top + WELL_MARGIN)

# PMOS BAND IN THE VDD WELL
# The cascodes sit over the mirrors in one stack, and the columns that reach only one of the
# two are cut at the tap strip between them.
mirror_a, mirror_b = mos("XMma"), mos("XMmb")
upper_a, upper_b = mos("XMpa"), mos("XMpb")
load_p, source_p, cascode_p = mos("XMl"), mos("XMt"), mos("XMtc")
pmos = Band(pair_band.top + 2 * WELL_MARGIN + WELL_SPACE, 4,
            max(r.finger for r in mirrors + cascodes_p + load + tail_source + tail_cascode
                + switches_p))
stack = [(mirror_a["d"], upper_a["s"]), (mirror_a["s"], upper_a["d"]), mirror_a["g"],
         (mirror_b["s"], upper_a["g"]), (mirror_b["d"], upper_b["s"])]
x_pmos = pmos.place([block(load, [load_p["s"], load_p["d"], load_p["g"], load_p["d"]]),
                     block(tail_source, [source_p["s"], source_p["d"], source_p["g"]]),
                     block(tail_cascode, [cascode_p["s"], cascode_p["d"], cascode_p["g"]]),
                     block(mirrors + cascodes_p, stack, SWAP, len(mirrors)),
                     block(switches_p, chopper_pattern(MIRROR), SWAP)], 1.0 + WELL_MARGIN)
x_pmos += WELL_MARGIN + 1.0
pmos_well(pmos, x_pmos)

# METAL4 TRACKS
# One track per net that leaves a block. In the PMOS band the nets of the mirrors alone stay
# below the stack's split and those of the cascodes alone above it.
for index, net in enumerate(["vss", "vbn", "na", "nb", "cnd", "fold_a", "fold_b", "vbnc", "out1",
                             "md", "mg", "lv", "out", "phase_a", "phase_b", "vdd", "vbp",
                             "chop"]):
    nmos.track(net, index)
for index, net in enumerate(["na", "nb", "tail", "sa", "sb", "vdd", "inp", "inn", "ga", "gb",
                             "phase_a", "phase_b", "vss"]):
    pair_band.track(net, index)
for index, net in enumerate(["sa", "sb", "tail", "tailc", "vbp", "out", "mg", "da", "db",
                             "vdd"]):
    pmos.track(net, index)
above_split = int((pmos.taps[2] + TAP_H - pmos.y - 1.5) / M4_PITCH) + 1
for index, net in enumerate(["vbpc", "pa", "pb", "phase_a", "phase_b"]):
    pmos.track(net, above_split + index)
for index, net in enumerate(["vss", "out1", "enb"]):
    pmos.track(net, above_split + 7 + index)

# RIGHT COLUMN
cap_x = max(x_nmos, switch_x1, x_pmos) + WELL_MARGIN + 3.0

# Phase driver
# Every transistor not drawn above stands in one of two lines, each NMOS under the PMOS of its
# gate, with one Metal3 riser from the NMOS's gate strap below it to the PMOS's strap above it.
# Sources and drains run on Metal1 into a channel of one Metal2 track a net. The tracks are
# ordered vss, nets of both lines, nets of the PMOS alone, vdd, so that a strip from below never
# meets a strip of another net from above. A PMOS whose body is not vdd (the follower) gets a
# well of its own.
TRACK_H = 0.4
TRACK_PITCH = 0.9
DEVICE_GAP = 1.2
rest = [name for name, entry in DEVICES.items()
        if entry["model"] in ("sg13_hv_nmos", "sg13_hv_pmos") and name not in DRAWN]
lower = [name for name in rest if DEVICES[name]["model"] == "sg13_hv_nmos"]
upper = [name for name in rest if name not in lower]
if any(DEVICES[name]["nodes"][3] != "vss" for name in lower):
    raise RuntimeError("an NMOS of the driver has its body off vss")
free = [name for name in upper if DEVICES[name]["nodes"][3] == "vdd"]
islands = [name for name in upper if name not in free]
slots = []
for name in lower:
    partner = next((p for p in free if mos(p)["g"] == mos(name)["g"]), None)
    if partner:
        free.remove(partner)
    slots.append((name, partner))
slots += [(None, name) for name in free]


def strips_of(name):
    device = mos(name)
    return [device["s"] if k % 2 == 0 else device["d"] for k in range(device["ng"] + 1)]


below = list(dict.fromkeys(net for name in lower for net in strips_of(name)))
above = list(dict.fromkeys(net for name in upper for net in strips_of(name)))
order = (["vss"] + [net for net in below if net not in above + ["vss", "vdd"]]
         + [net for net in below if net in above and net not in ("vss", "vdd")]
         + [net for net in above if net not in below + ["vss", "vdd"]] + ["vdd"])

# Nets that leave the driver and have no riser get Metal3 columns at its left edge
outside = {net for name, entry in DEVICES.items() if name not in rest for net in entry["nodes"]}
bodies = {DEVICES[name]["nodes"][3] for name in islands}
ports = [net for net in order
         if net in outside and net not in bodies | {mos(name)["g"] for name in rest}]

driver_y = nmos.y
n_y = driver_y + TAP_H + EDGE
channel_y = n_y + max(mos(name)["finger"] for name in lower) + 1.5
track_y = {net: channel_y + k * TRACK_PITCH for k, net in enumerate(order)}
p_top = track_y["vdd"] + TRACK_H + 1.5 + max(mos(name)["finger"] for name in upper)
driver_top = p_top + EDGE + TAP_H
well_y0 = track_y["vdd"] + TRACK_H + 1.5 - WELL_MARGIN
pads = {net: [] for net in order}
n_strips, p_strips = [], []


def stand(name, x):
    """One device at x, an NMOS standing on n_y or a PMOS hanging from p_top, its strap on the
    side away from the channel. Gives the strap's Metal2 span and the device's right edge."""
    device = mos(name)
    flip = DEVICES[name]["model"] == "sg13_hv_pmos"
    cell, boxes = pcell("pmosHV" if flip else "nmosHV", w=um(device["finger"] * device["ng"]),
                        l=um(device["l"]), ng=device["ng"])
    finger = device["finger"]
    y = p_top - finger if flip else n_y
    TOP.place(cell, x, y)
    metal = sorted(b for b in boxes[METAL1] if b[1] >= -1e-6 and b[3] <= finger + 1e-6)
    poly = sorted(boxes[GATPOLY])
    if len(metal) != device["ng"] + 1 or len(poly) != device["ng"]:
        raise RuntimeError(f"{name}: unexpected strips or fingers")

    # strips to their tracks
    for box, net in zip(metal, strips_of(name)):
        x0, x1, track = x + box[0], x + box[2], track_y[net]
        if flip:
            TOP.rect(METAL1, x0, track, x1, y + 0.2)
            p_strips.append((x0, x1, net, track))
        else:
            TOP.rect(METAL1, x0, y + finger - 0.2, x1, track + TRACK_H)
            n_strips.append((x0, x1, net, track + TRACK_H))
        pad = TOP.rect(METAL1, x0 - 0.065, track, x1 + 0.065, track + TRACK_H)
        TOP.cuts(VIA1, pad, margin=0.04)
        pads[net].append(pad)

    # gate strap
    g0, g1 = x + poly[0][0], x + poly[-1][2]
    grow = max(0.0, 1.0 - (g1 - g0)) / 2
    g0, g1 = g0 - grow, g1 + grow
    b0 = p_top + BAR_GAP if flip else n_y - BAR_GAP - BAR_H
    b1 = b0 + BAR_H
    for box in poly:
        TOP.rect(GATPOLY, x + box[0], min(b0, y), x + box[2], max(b1, y + finger if flip else y))
    TOP.rect(GATPOLY, g0, b0, g1, b1)
    TOP.cuts(CONT, (g0 + 0.15, b0, g1 - 0.15, b1), size=CONTACT, pitch=0.5, margin=0.1)
    TOP.rect(METAL1, g0 + 0.15, b0, g1 - 0.15, b1)
    TOP.wire(METAL2, device["g"], g0 + 0.15, b0, g1 - 0.15, b1)
    TOP.cuts(VIA1, (g0 + 0.15, b0, g1 - 0.15, b1))
    return (g0 + 0.15, g1 - 0.15), x + extent(boxes[ACTIV])[2]


def riser(net, spans, y0):
    """Metal3 from y0 up to the PMOS strap, over the overlap of the straps' spans."""
    left, right = max(s[0] for s in spans), min(s[1] for s in spans)
    if right - left < 0.3:
        raise RuntimeError(f"the straps of {net} do not overlap")
    centre = (left + right) / 2
    TOP.wire(METAL3, net, centre - M3_W / 2, y0, centre + M3_W / 2, p_top + BAR_GAP + BAR_H)


driver_x0 = cap_x
x = driver_x0 + 0.25
for net in ports:
    TOP.wire(METAL3, net, x, driver_y + 0.3, x + M3_W, driver_top - 0.3)
    x += M3_PITCH
x += 0.6 + M3_W - M3_PITCH
for n_name, p_name in slots:
    spans, right = [], x
    for name in (n_name, p_name):
        if name:
            span, edge = stand(name, x)
            spans.append(span)
            right = max(right, edge)
    riser(mos(n_name or p_name)["g"], spans, n_y - BAR_GAP - BAR_H if n_name else driver_y + 0.3)
    x = right + DEVICE_GAP
well_x1 = x - DEVICE_GAP + 1.0
tap("ntap1", "vdd", driver_x0, well_x1, p_top + EDGE)
for layer in (NWELL, TGO):
    TOP.rect(layer, driver_x0 - WELL_MARGIN, well_y0, well_x1 + WELL_MARGIN,
             driver_top + WELL_MARGIN)

# Follower's own well, its body net on a column at the well's left edge
for name in islands:
    body_net = DEVICES[name]["nodes"][3]
    island_x0 = well_x1 + 2 * WELL_MARGIN + WELL_SPACE
    column_x = island_x0 + 0.25
    TOP.wire(METAL3, body_net, column_x, driver_y + 0.3, column_x + M3_W, driver_top - 0.3)
    span, right = stand(name, column_x + M3_W + 0.6)
    riser(mos(name)["g"], [span], driver_y + 0.3)
    well_x1 = max(right + 0.3, island_x0 + TAP_H)
    tap("ntap1", body_net, island_x0, well_x1, p_top + EDGE)
    for layer in (NWELL, TGO):
        TOP.rect(layer, island_x0 - WELL_MARGIN, well_y0, well_x1 + WELL_MARGIN,
                 driver_top + WELL_MARGIN)
driver_x1 = well_x1
ptap(driver_x0, driver_x1, driver_y)
TOP.rect(TGO, driver_x0 - WELL_MARGIN, driver_y - WELL_MARGIN, driver_x1 + WELL_MARGIN, well_y0)

# Channel
for x0, x1, net, top in n_strips:
    for u0, u1, other, bottom in p_strips:
        if net != other and x0 < u1 + 0.35 and u0 < x1 + 0.35 and top + 0.3 > bottom:
            raise RuntimeError(f"driver strips of {net} and {other} cross")
for net, y in track_y.items():
    xs = [v for box in pads[net] for v in (box[0], box[2])]
    xs += [v for n, box in TOP.wires[METAL3] if n == net and box[0] >= driver_x0
           and box[1] <= y and box[3] >= y + TRACK_H for v in (box[0], box[2])]
    TOP.wire(METAL2, net, min(xs) - 0.1, y, max(xs) + 0.1, y + TRACK_H)

# Compensation capacitors
caps = {}


def capacitor(name, x, y, right=False, top=False):
    """A MIM from the netlist, its bottom plate's lower left corner at (x, y), or its right or
    top edge there. Gives the plate's top."""
    entry = DEVICES[name]
    cell, boxes = pcell("cmim", w=um(entry["w"]), l=um(entry["l"]))
    plate = extent(boxes[METAL5])
    origin = (x - plate[2 if right else 0], y - plate[3 if top else 1])
    TOP.place(cell, *origin)
    caps[name] = {"top": entry["nodes"][0], "bottom": entry["nodes"][1]}
    for part, layer in (("plate", METAL5), ("top_plate", TOPMETAL1)):
        x0, y0, x1, y1 = extent(boxes[layer])
        caps[name][part] = (origin[0] + x0, origin[1] + y0, origin[0] + x1, origin[1] + y1)
    return caps[name]["plate"][3]


capacitor("XCc2", cap_x, capacitor("XCc1", cap_x, driver_top + WELL_MARGIN + 1.5) + 2.0)
lower_cap, upper_cap = caps["XCc1"], caps["XCc2"]
TOP.rect(METAL5, lower_cap["plate"][0], lower_cap["plate"][3], lower_cap["plate"][2],
         upper_cap["plate"][1])
TOP.rect(TOPMETAL1, lower_cap["top_plate"][0], lower_cap["top_plate"][3],
         lower_cap["top_plate"][2], upper_cap["top_plate"][1])
nmos.track(lower_cap["bottom"], int((lower_cap["plate"][1] + 0.6 - nmos.y - 1.5) / M4_PITCH) + 1)

# The damping capacitor lies over the output stage's load, where its vss bottom plate screens
# the top plate from the load's wiring. Only vdd runs under it on Metal4.
capacitor("XC1", 1.0 + WELL_MARGIN + max(r.width for r in load) - 0.3, pmos.top - 1.5,
          right=True, top=True)

# Clamp
# No other tie lies within LU.b reach of the clamp, so that it depends on its own.
clamp_x = cap_x + 3.0
clamp_tap = upper_cap["plate"][3] + 1.5
clamp_y = clamp_tap + TAP_H + EDGE
clamp_x1 = clamp_x + max(3.4, 2.0 + clamp.width)
clamp_left = (clamp_x + clamp_x1 - clamp.width) / 2
for x0, y0, x1, y1 in PTAPS:
    dx = max(x0 - clamp_left - clamp.width, clamp_left - x1, 0.0)
    dy = max(y0 - clamp_y - clamp.finger, clamp_y - y1, 0.0)
    if dx * dx + dy * dy <= 21.0 ** 2:
        raise RuntimeError("the clamp lies within LU.b reach of another tie")
clamp.draw(clamp_left, clamp_y, reach=(clamp_x + 0.1, clamp_x1 - 0.1))
tap("ptap1", "vss", clamp_x, clamp_x1, clamp_tap)
clamp_top = clamp_y + clamp.finger + EDGE + WELL_MARGIN
TOP.rect(TGO, clamp_x - WELL_MARGIN, clamp_tap - WELL_MARGIN, clamp_x1 + WELL_MARGIN, clamp_top)
clamp_nets = [mos("XMoff")[key] for key in ("s", "d", "g")]
# The columns reach below the lowest of the clamp's tracks, which can lie under its tie.
clamp_y0 = min([clamp_tap] + [pmos.tracks[net] - 1.0 for net in clamp_nets])
clamp_y1 = max(pmos.tracks[net] for net in clamp_nets) + 1.0
columns(clamp_nets, clamp_x, clamp_x1, clamp_y0, clamp_y1)

# ROUTING BETWEEN BLOCKS
# A net that spans bands has one Metal5 trunk, and each band's track of that net reaches it.
# Vias are cut wherever wires of one net cross on neighbouring layers.
TRUNKS = {}
for offset, net in enumerate(["nb", "na", "vss", "tail", "mg", "out1", "out"]):
    TRUNKS[net] = 0.5 * x_pmos + (offset - 3) * 2.6
for offset, net in enumerate(["sa", "sb", "vdd"]):
    TRUNKS[net] = 1.0 + offset * 2.6
for offset, net in enumerate(["phase_a", "phase_b", "vbp"]):
    TRUNKS[net] = x_nmos - 4.0 - offset * 2.6

# Bottom plates reach their track by a Metal5 stub on the side towards the middle, top plates
# run across on TopMetal1 to their trunks
REACH = {}
spans = {}
for name, band in (("XCc1", nmos), ("XC1", pmos)):
    cap = caps[name]
    net = cap["bottom"]
    y = band.tracks[net]
    x0, y0, x1, y1 = cap["plate"]
    if not y0 + 0.6 <= y <= y1 - 0.6:
        raise RuntimeError(f"{name}: track {net} misses the plate")
    if (x0 + x1) / 2 > 0.5 * x_pmos:
        TOP.wire(METAL5, net, x0 - 3.0, y - 0.6, x0 + 0.5, y + 0.6)
        REACH.setdefault((band, net), []).append(x0 - 0.3)
    else:
        TOP.wire(METAL5, net, x1 - 0.5, y - 0.6, x1 + 3.0, y + 0.6)
        REACH.setdefault((band, net), []).append(x1 + 0.3)
    net = cap["top"]
    x = TRUNKS[net]
    y = cap["top_plate"][1] + 4.0
    edge = cap["top_plate"][0] + 2.0 if cap["top_plate"][0] > x else cap["top_plate"][2] - 2.0
    TOP.rect(TOPMETAL1, min(x - 1.1, edge), y - 1.1, max(x + 1.1, edge), y + 1.1)
    TOP.cuts(TOPVIA1, (x - 0.6, y - 0.75, x + 0.6, y + 0.75), size=TOPCUT, pitch=0.84, margin=0.1)
    spans.setdefault(net, []).append(y)
REACH[(nmos, "chop")] = [driver_x0 - 2.0]

tracks((nmos, pair_band, pmos), TRUNKS, REACH, spans)

for net, x in TRUNKS.items():
    ys = spans[net]
    trunk(net, x, min(ys), max(ys))

TOP.connect()
TOP.check()

# LABELS
# Inner nets carry text labels too, which keep their names when a planted fault breaks the match.
LABELS = {"vdd": pmos, "vss": nmos, "inp": pair_band, "inn": pair_band, "chop": nmos,
          "vbp": pmos, "vbpc": pmos, "vbn": nmos, "vbnc": nmos, "enb": pmos, "out": nmos,
          "cn": nmos, "out1": nmos, "x1/tail": pair_band, "x1/tailc": pmos, "x1/na": nmos,
          "x1/nb": nmos, "x1/ga": pair_band, "x1/gb": pair_band, "x1/cnd": nmos, "x1/md": nmos,
          "x1/mg": nmos, "x1/lv": nmos, "x1/fold_a": nmos, "x1/fold_b": nmos,
          "x1/phase_a": pmos, "x1/phase_b": pmos, "x1/da": pmos, "x1/db": pmos, "x1/pa": pmos,
          "x1/pb": pmos, "x1/sa": pmos, "x1/sb": pmos}
for text, band in LABELS.items():
    net = text.split("/")[-1]
    y = band.tracks[net]
    left = min(b[0] for n, b in TOP.wires[METAL4] if n == net and abs((b[1] + b[3]) / 2 - y) < 1e-3)
    TOP.label(text, METAL4, left + 0.4, y)

finish()
