import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from placement import (  # noqa: E402
    METAL1, METAL2, PSD, VIA1, METAL3, NWELL, TGO, METAL4, METAL5, TOPVIA1, TOPMETAL1, TOPCUT,
    TAP_H, EDGE, WELL_MARGIN, WELL_SPACE, M3_W, M4_W, M4_PITCH, M5_W, DEVICES, Band, block,
    columns, extent, finish, m4, matched_rows, mos, pcell, pmos_well, side_tap, split_rows, start,
    tap, trunk, um)

TOP = start("core", "stage1.spice", "stage2.spice")

# STAGE 1 AND 2 BLOCKS
sinks = matched_rows("nmosHV", "XMsa", "XMsb", pairs=2)
cascodes = matched_rows("nmosHV", "XMca", "XMcb", pairs=2)
output_n = split_rows("nmosHV", "XMn", 4)
pair = matched_rows("pmosHV", "XMa", "XMb", bottom=[mos("XMb")["g"]])
mirrors = matched_rows("pmosHV", "XMma", "XMmb")
cascodes_p = matched_rows("pmosHV", "XMpa", "XMpb")
load = split_rows("pmosHV", "XMl", 4)
tail_source = split_rows("pmosHV", "XMt", 4)
tail_cascode = split_rows("pmosHV", "XMtc", 4)
clamp = split_rows("nmosHV", "XMoff", 1)[0]

# Nets of matched devices, exchanged in the mirrored half of their Metal3 columns
SWAP = {}
for a, b in (("XMa", "XMb"), ("XMsa", "XMsb"), ("XMca", "XMcb"), ("XMma", "XMmb"),
             ("XMpa", "XMpb")):
    for key in ("d", "g", "s"):
        if mos(a)[key] != mos(b)[key]:
            SWAP[mos(a)[key]], SWAP[mos(b)[key]] = mos(b)[key], mos(a)[key]

# NMOS BAND
nmos = Band(0.0, 4, max(r.finger for r in sinks + cascodes + output_n))
x_nmos = nmos.place([block(sinks, ["vss", "cn", "vbn", "cnd"], SWAP),
                     block(cascodes, ["cn", "out1", "vbnc", "mg", "cnd"]),
                     block(output_n, ["out", "out1", "vss", "out"])], 1.0 + WELL_MARGIN)
x_nmos += WELL_MARGIN + 1.0
for y in nmos.taps:
    tap("ptap1", "vss", 0.0, x_nmos, y)
TOP.rect(TGO, -WELL_MARGIN, nmos.y - WELL_MARGIN, x_nmos + WELL_MARGIN, nmos.top + WELL_MARGIN)

# INPUT PAIR IN ITS OWN WELL ON TAIL
pair_band = Band(nmos.top + 3.0, 2, max(r.finger for r in pair))
ring_x0 = 0.0
pair_width = max(r.width for r in pair)
ring_x1 = ring_x0 + 2 * (TAP_H + WELL_MARGIN) + pair_width
pair_band.place([block(pair, ["tail", "cn", "inp", "tail", "inn", "cnd"], SWAP)],
                ring_x0 + TAP_H + WELL_MARGIN)
for y in pair_band.taps:
    tap("ntap1", "tail", ring_x0, ring_x1, y)
for low, high in zip(pair_band.taps, pair_band.taps[1:]):
    for x in (ring_x0, ring_x1 - TAP_H):
        side_tap("ntap1", x, low + TAP_H, high)
for layer in (NWELL, TGO):
    TOP.rect(layer, ring_x0 - WELL_MARGIN, pair_band.y - WELL_MARGIN,
             ring_x1 + WELL_MARGIN, pair_band.top + WELL_MARGIN)

# PMOS BAND IN THE VDD WELL
# The cascodes sit under the mirrors in one stack, and the columns that reach only one of the
# two are cut at the tap strip between them.
pmos = Band(pair_band.top + 2 * WELL_MARGIN + WELL_SPACE, 4,
            max(r.finger for r in mirrors + cascodes_p + load + tail_source + tail_cascode))
x_pmos = pmos.place([block(load, ["vdd", "out", "vbp", "out"]),
                     block(tail_source, ["vdd", "tailc", "vbp"]),
                     block(tail_cascode, ["tailc", "tail", "vbpc"]),
                     block(cascodes_p + mirrors, ["da", ("out1", "sa"), "mg", ("vbpc", "sb"), "db"],
                           SWAP, len(cascodes_p))], 1.0 + WELL_MARGIN)
x_pmos += WELL_MARGIN + 1.0
pmos_well(pmos, x_pmos)

# METAL4 TRACKS
# One track per net that leaves a block. In the PMOS band the nets of the cascodes alone stay
# below the stack's split and those of the mirrors and resistors alone above it.
for index, net in enumerate(["vss", "vbn", "cn", "cnd", "vbnc", "out1", "mg", "out"]):
    nmos.track(net, index)
for index, net in enumerate(["cn", "cnd", "tail", "inp", "inn"]):
    pair_band.track(net, index)
for index, net in enumerate(["vss", "out1", "enb", "vbpc", "tail", "tailc", "vbp", "out", "mg",
                             "da", "db"]):
    pmos.track(net, index)
above_split = int((pmos.taps[2] + TAP_H - pmos.y - 1.5) / M4_PITCH) + 1
pmos.track("sa", above_split)
pmos.track("sb", above_split + 1)

# DEGENERATION RESISTORS BESIDE THE MIRRORS
# Each resistor is drawn as two halves in parallel, placed ABBA. LVS merges parallel rppd by
# adding w, and the halves keep the resistance because their head resistance scales with 1/w too.
side_x = x_pmos + WELL_MARGIN + 3.0
side_y0 = pmos.tracks["sa"] - 1.0
halves = {}
for name in ("XRa", "XRb"):
    entry = DEVICES[name]
    halves[name] = (entry["nodes"][0], entry["nodes"][1],
                    pcell("rppd", w=um(entry["w"] / 2), l=um(entry["l"]), b=0))
res_y = pmos.tracks["sb"] + 2.0
pmos.track("vdd", int((res_y + DEVICES["XRa"]["l"] + 1.0 - pmos.y - 1.5) / M4_PITCH) + 1)
side_y1 = pmos.tracks["vdd"] + 1.0
x = side_x
supply_heads = []
for name in ("XRa", "XRb", "XRb", "XRa"):
    top_net, bottom_net, (cell, boxes) = halves[name]
    TOP.place(cell, x, res_y)
    low, high = sorted(boxes[METAL1], key=lambda b: b[1])
    low = (x + low[0], res_y + low[1], x + low[2], res_y + low[3])
    high = (x + high[0], res_y + high[1], x + high[2], res_y + high[3])
    TOP.wire(METAL2, bottom_net, *low)
    TOP.cuts(VIA1, low)
    TOP.cuts(VIA1, high)
    supply_heads.append(high)
    centre = (low[0] + low[2]) / 2
    TOP.wire(METAL3, bottom_net, centre - M3_W / 2, side_y0, centre + M3_W / 2, low[3])
    res_x1 = x + extent(boxes[PSD])[2]
    x = res_x1 + 1.6
first, last = supply_heads[0], supply_heads[-1]
TOP.wire(METAL2, top_net, first[0], first[1], last[2], first[3])
for left, right in zip(supply_heads, supply_heads[1:]):
    centre = (left[2] + right[0]) / 2
    TOP.wire(METAL3, top_net, centre - M3_W / 2, left[1], centre + M3_W / 2, side_y1)

# COMPENSATION CAPACITORS AND CLAMP IN THE RIGHT COLUMN
cap_x = max(x_nmos + WELL_MARGIN, ring_x1 + WELL_MARGIN, res_x1) + 3.0
caps = {}


def capacitor(name, y):
    entry = DEVICES[name]
    cell, boxes = pcell("cmim", w=um(entry["w"]), l=um(entry["l"]))
    origin = (cap_x - extent(boxes[METAL5])[0], y - extent(boxes[METAL5])[1])
    TOP.place(cell, *origin)
    caps[name] = {"top": entry["nodes"][0], "bottom": entry["nodes"][1]}
    for part, layer in (("plate", METAL5), ("top_plate", TOPMETAL1)):
        x0, y0, x1, y1 = extent(boxes[layer])
        caps[name][part] = (origin[0] + x0, origin[1] + y0, origin[0] + x1, origin[1] + y1)
    return caps[name]["plate"][3]


capacitor("XCc2", capacitor("XCc1", nmos.y) + 2.0)
lower, upper = caps["XCc1"], caps["XCc2"]
TOP.rect(METAL5, lower["plate"][0], lower["plate"][3], lower["plate"][2], upper["plate"][1])
TOP.rect(TOPMETAL1, lower["top_plate"][0], lower["top_plate"][3], lower["top_plate"][2],
         upper["top_plate"][1])

# The clamp sits more than 20 um above the NMOS band, so the tie below it is the only one
# within LU.b reach
clamp_x = cap_x + 3.0
clamp_tap = upper["plate"][3] + 1.5
clamp_y = clamp_tap + TAP_H + EDGE
if clamp_y - nmos.top <= 20.0:
    raise RuntimeError("the clamp lies within LU.b reach of the NMOS band's ties")
clamp_x1 = clamp_x + max(3.4, 2.0 + clamp.width)
clamp.draw((clamp_x + clamp_x1 - clamp.width) / 2, clamp_y, reach=(clamp_x + 0.1, clamp_x1 - 0.1))
tap("ptap1", "vss", clamp_x, clamp_x1, clamp_tap)
clamp_top = clamp_y + clamp.finger + EDGE + WELL_MARGIN
TOP.rect(TGO, clamp_x - WELL_MARGIN, clamp_tap - WELL_MARGIN, clamp_x1 + WELL_MARGIN, clamp_top)
clamp_y1 = max(pmos.tracks[net] for net in ("vss", "out1", "enb")) + 1.0
columns(["vss", "out1", clamp.groups[0][1][0]], clamp_x, clamp_x1, clamp_tap, clamp_y1)

capacitor("XC1", max(clamp_top, clamp_y1) + 2.0)

# ROUTING BETWEEN BLOCKS
# A net that spans bands has one Metal5 trunk, and each band's track of that net reaches it.
# Vias are cut wherever wires of one net cross on neighbouring layers.
TRUNKS = {}
for offset, net in enumerate(["cnd", "cn", "vss", "tail", "mg", "out1", "out"]):
    TRUNKS[net] = 0.5 * x_pmos + (offset - 3) * 2.6

spans = {}
for band in (nmos, pair_band, pmos):
    for net, y in band.tracks.items():
        xs = [x for n, b in TOP.wires[METAL3] for x in (b[0], b[2])
              if n == net and b[1] <= y - M4_W / 2 and b[3] >= y + M4_W / 2]
        if net in TRUNKS:
            xs += [TRUNKS[net] - M5_W / 2, TRUNKS[net] + M5_W / 2]
        if not xs:
            raise RuntimeError(f"track {net} meets nothing")
        m4(net, y, min(xs), max(xs))
        spans.setdefault(net, []).append(y)

# Bottom plates reach a track on Metal5, top plates run across on TopMetal1 to their trunks
for name, band in (("XCc1", nmos), ("XC1", pmos)):
    cap = caps[name]
    net = cap["bottom"]
    y = band.tracks[net]
    x0, y0, _, y1 = cap["plate"]
    if y0 + 0.6 <= y <= y1 - 0.6:
        TOP.wire(METAL5, net, x0 - 3.0, y - 0.6, x0 + 0.5, y + 0.6)
        m4(net, y, TRUNKS[net], x0 - 0.3)
    elif y < y0:
        TOP.wire(METAL5, net, x0, y - 0.6, x0 + M5_W, y0 + 0.5)
        m4(net, y, TRUNKS[net], x0 + M5_W)
    else:
        raise RuntimeError(f"{name}: track {net} runs above the plate")
    net = cap["top"]
    x = TRUNKS[net]
    y = cap["top_plate"][1] + 4.0
    TOP.rect(TOPMETAL1, x - 1.1, y - 1.1, cap["top_plate"][0] + 2.0, y + 1.1)
    TOP.cuts(TOPVIA1, (x - 0.6, y - 0.75, x + 0.6, y + 0.75), size=TOPCUT, pitch=0.84, margin=0.1)
    spans.setdefault(net, []).append(y)

for net, x in TRUNKS.items():
    ys = spans[net]
    trunk(net, x, min(ys), max(ys))

TOP.connect()
TOP.check()

# LABELS
# Inner nets carry text labels too, which keep their names when a planted fault breaks the match.
LABELS = {"vdd": pmos, "vss": nmos, "inp": pair_band, "inn": pair_band, "vbp": pmos,
          "vbpc": pmos, "vbn": nmos, "vbnc": nmos, "enb": pmos, "out": nmos,
          "cn": pair_band, "out1": nmos, "x1/tail": pair_band, "x1/tailc": pmos, "x1/cnd": nmos,
          "x1/mg": nmos, "x1/da": pmos, "x1/db": pmos, "x1/sa": pmos, "x1/sb": pmos}
for text, band in LABELS.items():
    net = text.split("/")[-1]
    y = band.tracks[net]
    left = min(b[0] for n, b in TOP.wires[METAL4] if n == net and abs((b[1] + b[3]) / 2 - y) < 1e-3)
    TOP.label(text, METAL4, left + 0.4, y)

finish()
