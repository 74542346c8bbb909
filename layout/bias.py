import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from placement import (  # noqa: E402
    METAL1, METAL2, METAL3, METAL4, METAL5, PSD, VIA1, NWELL, TGO, TOPVIA1, TOPMETAL1, TOPCUT,
    WELL_MARGIN, WELL_SPACE, M3_W, M3_PITCH, M5_W, DEVICES, Band, Row, block, dummy, extent,
    finish, m4, mos, pcell, pmos_well, start, tap, tracks, trunk, um, unit)

TOP = start("bias", "bias.spice")


def fingers(name, count=None, flip=False):
    """count fingers of a device, all of them by default, as one unit with the source on the
    left unless flipped."""
    entry = mos(name)
    return unit(count or entry["ng"], entry["s"], entry["d"], entry["g"], flip)


def row(kind, names, units, tall=None):
    """A row of units cut from devices of one finger width and length."""
    sizes = {(mos(name)["finger"], mos(name)["l"]) for name in names}
    if len(sizes) != 1:
        raise ValueError(f"{names} differ in finger width or length")
    finger, length = sizes.pop()
    return Row(kind, finger, length, units, tall=tall)


def share(name, rows):
    """Fingers of a device in each of rows rows, checked against its netlist count."""
    count, rest = divmod(mos(name)["ng"], rows)
    if rest:
        raise ValueError(f"{name}: {mos(name)['ng']} fingers do not split into {rows} rows")
    return count


def half(name, flip=False):
    return fingers(name, share(name, 2), flip)


# NMOS BAND
# The four quad devices are one device in parallel, drawn around the single one in every
# row, so both centroids fall on the array's centre.
QUADS = ["Xquad1", "Xquad2", "Xquad3", "Xquad4"]
if len({(tuple(DEVICES[n]["nodes"]), DEVICES[n]["w"], DEVICES[n]["l"]) for n in QUADS}) != 1:
    raise ValueError("the quad devices differ")
NMOS_ROWS = 5
single = share("Xsingle", NMOS_ROWS)
quad_side = share("Xquad1", NMOS_ROWS) * len(QUADS) // 2
quad_source = mos("Xquad1")["s"]
pair = [row("nmosHV", ["Xsingle", "Xquad1"],
            [dummy(quad_source), fingers("Xquad1", quad_side), fingers("Xsingle", single),
             fingers("Xquad1", quad_side), dummy(quad_source)])
        for _ in range(NMOS_ROWS)]

nmos = Band(0.0, NMOS_ROWS, max(r.finger for r in pair))
small_n = [
    row("nmosHV", ["Xsense"], [fingers("Xsense")]),
    row("nmosHV", ["Xdiode_vbn", "Xsink_vbp", "Xsink_vbpc"],
        [fingers("Xdiode_vbn"), fingers("Xsink_vbp"), fingers("Xsink_vbpc")]),
    row("nmosHV", ["Xkick_vbpi", "Xkick_vbpc"],
        [fingers("Xkick_vbpi", flip=True), fingers("Xkick_vbpc")], tall=nmos.finger),
    row("nmosHV", ["Xoff_kick", "Xoff_gate", "Xoff_vbn", "Xoff_vbnc"],
        [fingers("Xoff_kick", flip=True), fingers("Xoff_gate"),
         fingers("Xoff_vbn", flip=True), fingers("Xoff_vbnc")], tall=nmos.finger),
    row("nmosHV", ["Xdiode_vbnc"], [fingers("Xdiode_vbnc")]),
]
small_n_nets = ["vss", "kick", "gate", "vbn", "vbp", "vbpc", "vbpi", "enb", "vbnc_raw",
                "vbnc_lift"]
x_nmos = nmos.place([
    block(pair, ["degeneration", "vbpi", "vss", "gate"]),
    block(small_n, small_n_nets, width=len(small_n_nets) * M3_PITCH)], 1.0 + WELL_MARGIN)
x_nmos += WELL_MARGIN + 1.0
for y in nmos.taps:
    tap("ptap1", "vss", 0.0, x_nmos, y)
TOP.rect(TGO, -WELL_MARGIN, nmos.y - WELL_MARGIN, x_nmos + WELL_MARGIN, nmos.top + WELL_MARGIN)

# PMOS BAND IN THE VDD WELL
# The two mirror sides cross over the two rows, with the copies for vbn and vbnc beside them
mirror = [
    row("pmosHV", ["Xmirror_left", "Xmirror_right", "Xcopy_vbn", "Xcopy_vbnc"],
        [half("Xcopy_vbn", flip=True), half("Xmirror_left"),
         half("Xmirror_right", flip=True), fingers("Xcopy_vbnc")]),
    row("pmosHV", ["Xmirror_left", "Xmirror_right", "Xcopy_vbn"],
        [half("Xcopy_vbn", flip=True), half("Xmirror_right"),
         half("Xmirror_left", flip=True), dummy("vdd")]),
]
diode_vbp = [row("pmosHV", ["Xdiode_vbp"], [half("Xdiode_vbp")]),
             row("pmosHV", ["Xdiode_vbp"], [half("Xdiode_vbp", flip=True)])]
cascodes = [
    row("pmosHV", ["Xcascode_left", "Xcascode_right"],
        [fingers("Xcascode_left"), fingers("Xcascode_right", flip=True)]),
    row("pmosHV", ["Xcascode_vbn", "Xcascode_vbp"],
        [fingers("Xcascode_vbn"), fingers("Xcascode_vbp", flip=True)]),
]
half_cascodes = [row("pmosHV", ["Xdiode_vbpc"], [fingers("Xdiode_vbpc")]),
                 row("pmosHV", ["Xcascode_vbnc"], [fingers("Xcascode_vbnc")])]
# A band finger taller than the devices leaves room for the band's tracks
pmos = Band(nmos.top + 2 * WELL_MARGIN + WELL_SPACE, 2, 13.5)
small_p = [
    row("pmosHV", ["Xoff_vbpi", "Xoff_vbp", "Xoff_vbpc"],
        [fingers("Xoff_vbpi", flip=True), fingers("Xoff_vbp"),
         fingers("Xoff_vbpc")], tall=pmos.finger),
    row("pmosHV", ["Xpullup_switch"], [fingers("Xpullup_switch")], tall=pmos.finger),
]


def nets_of(rows):
    found = []
    for r in rows:
        for strips, gates in r.groups:
            found += strips + [g for g in gates if isinstance(g, str)]
    return list(dict.fromkeys(found))


def wide(rows, pattern=None):
    pattern = pattern or nets_of(rows)
    return block(rows, pattern, width=len(pattern) * M3_PITCH)


x_pmos = pmos.place([wide(mirror), wide(diode_vbp), wide(cascodes), wide(half_cascodes),
                     wide(small_p)], 1.0 + WELL_MARGIN)
x_pmos += WELL_MARGIN + 1.0
pmos_well(pmos, x_pmos)

# PULL-UP IN A WELL OF ITS OWN ABOVE
# One well around both bands would turn a corner beside the drop resistor, where the kit's
# derived buried layer fails its notch rule.
pullup_row = row("pmosHV", ["Xpullup"], [fingers("Xpullup")], tall=2.0)
pullup_band = Band(pmos.top + 2 * WELL_MARGIN + 2.0, 1, 2.0)
x_pullup = pullup_band.place([wide([pullup_row])], 1.0 + WELL_MARGIN) + WELL_MARGIN + 1.0
for y in pullup_band.taps:
    tap("ntap1", "vdd", 0.0, x_pullup, y)
for layer in (NWELL, TGO):
    TOP.rect(layer, -WELL_MARGIN, pullup_band.y - WELL_MARGIN, x_pullup + WELL_MARGIN,
             pullup_band.top + WELL_MARGIN)

# METAL4 TRACKS
# The nets of the decoupling and filter capacitors take the tracks beside their plates.
NMOS_TRACKS = {"degeneration": 1, "vbpi": 2, "gate": 3, "kick": 4, "enb": 5, "vbp": 6,
               "vbpc": 7, "vbnc_raw": 8, "vbnc": 12, "sgnd": 25, "vbnc_lift": 26, "vbn": 28,
               "vss": 29}
PMOS_TRACKS = {"vbn_top": 0, "left_top": 1, "right_top": 2, "vbnc_top": 3, "vbpi": 4,
               "vbp_top": 5, "gate": 6, "vbn": 7, "vbpc_top": 8, "vbnc_raw": 9, "en": 10,
               "pullup": 11, "kick": 12, "enb": 13, "vbp": 14, "vdd": 15, "vbpc": 16}
for net, index in NMOS_TRACKS.items():
    nmos.track(net, index)
for net, index in PMOS_TRACKS.items():
    pmos.track(net, index)
for index, net in enumerate(["vdd", "pullup", "vss"]):
    pullup_band.track(net, index)

# Right ends of tracks that reach a plate, by band and net
REACH = {}


# RESISTORS
def resistor(name, x, y, flip=False):
    """An rppd from the netlist, its lowest head at y. The first node takes the lower left
    head, or the other one when flipped. Gives the heads by net and the right and top edges."""
    entry = DEVICES[name]
    cell, boxes = pcell("rppd", w=um(entry["w"]), l=um(entry["l"]), b=int(entry.get("b", 0)))
    origin_y = y - min(b[1] for b in boxes[METAL1])
    TOP.place(cell, x, origin_y)
    heads = sorted(((x + b[0], origin_y + b[1], x + b[2], origin_y + b[3]) for b in boxes[METAL1]),
                   key=lambda b: (b[1], b[0]))
    if flip:
        heads.reverse()
    body = extent(boxes[PSD])
    return dict(zip(entry["nodes"][:2], heads)), x + body[2], origin_y + body[3]


def lead(net, head, y):
    """Metal2 over a head and a Metal3 column from it to the track at y."""
    x0, y0, x1, y1 = head
    TOP.wire(METAL2, net, x0, y0 - 0.15, x1, y1 + 0.15)
    TOP.cuts(VIA1, head)
    centre = (x0 + x1) / 2
    TOP.wire(METAL3, net, centre - M3_W / 2, min(y - 0.5, y0 - 0.15), centre + M3_W / 2,
             max(y + 0.5, y1 + 0.15))


# CAPACITORS
def capacitor(name, x, y, right=False):
    """A MIM from the netlist, its bottom plate's lower left corner at (x, y), or its lower
    right corner with right."""
    entry = DEVICES[name]
    cell, boxes = pcell("cmim", w=um(entry["w"]), l=um(entry["l"]))
    plate = extent(boxes[METAL5])
    origin = (x - (plate[2] if right else plate[0]), y - plate[1])
    TOP.place(cell, *origin)
    shift = lambda b: (origin[0] + b[0], origin[1] + b[1], origin[0] + b[2], origin[1] + b[3])
    return {"top": entry["nodes"][0], "bottom": entry["nodes"][1],
            "plate": shift(plate), "top_plate": shift(extent(boxes[TOPMETAL1]))}


def hook(cap, band):
    """Bottom plate to its track by a Metal5 stub, top plate by TopMetal1 to a Metal5 pad
    left of the plate."""
    x0, y0, _, y1 = cap["plate"]
    for part in ("bottom", "top"):
        net = cap[part]
        y = band.tracks[net]
        if not y0 + 0.6 <= y <= y1 - 0.6:
            raise RuntimeError(f"track {net} misses its plate")
        if part == "bottom":
            TOP.wire(METAL5, net, x0 - 3.0, y - 0.6, x0 + 0.5, y + 0.6)
            REACH.setdefault((band, net), []).append(x0 - 0.3)
        else:
            pad = x0 - 4.5
            TOP.wire(METAL5, net, pad - 0.6, y - 1.0, pad + 0.6, y + 1.0)
            TOP.rect(TOPMETAL1, pad - 1.1, y - 1.1, cap["top_plate"][0] + 2.0, y + 1.1)
            TOP.cuts(TOPVIA1, (pad - 0.6, y - 0.75, pad + 0.6, y + 0.75), size=TOPCUT,
                     pitch=0.84, margin=0.1)
            REACH.setdefault((band, net), []).append(pad + 0.6)


# FILTER BESIDE THE NMOS BAND
# The chain runs down and up the three resistors, vbnc_raw at the top of the first and
# vbnc at the foot of the last, next to the filter capacitor.

filter_heads = {}
x = x_nmos + WELL_MARGIN + 2.5
for name, flip in (("Xfilter1", True), ("Xfilter2", False), ("Xfilter3", True)):
    heads, x1, _ = resistor(name, x, 1.0, flip)
    filter_heads[name] = heads
    x = x1 + 1.6
for first, second in (("Xfilter1", "Xfilter2"), ("Xfilter2", "Xfilter3")):
    net = DEVICES[first]["nodes"][1]
    a, b = filter_heads[first][net], filter_heads[second][net]
    TOP.rect(METAL1, a[0], a[1], b[2], a[3])
lead("vbnc_raw", filter_heads["Xfilter1"]["vbnc_raw"], nmos.tracks["vbnc_raw"])
lead("vbnc", filter_heads["Xfilter3"]["vbnc"], nmos.tracks["vbnc"])
filter_cap = capacitor("Xfilter_cap", x + 6.0, 0.0)
hook(filter_cap, nmos)
column_x = filter_cap["plate"][2]

# DEGENERATION AND LIFT ABOVE THE FILTER
upper_y = filter_cap["plate"][3] + 3.5
heads, x1, _ = resistor("Xdegeneration", filter_cap["plate"][0], upper_y)
lead("degeneration", heads["degeneration"], nmos.tracks["degeneration"])
lead("vss", heads["vss"], nmos.tracks["vss"])
heads, x1, _ = resistor("Xlift_vbnc", x1 + 2.0, upper_y)
lead("vbnc_lift", heads["vbnc_lift"], nmos.tracks["vbnc_lift"])
lead("sgnd", heads["sgnd"], nmos.tracks["sgnd"])

# DECOUPLING IN THE RIGHT COLUMN
decouple_vbn = capacitor("Xdecouple_vbn", column_x, filter_cap["plate"][3] + 2.0, right=True)
hook(decouple_vbn, nmos)
decouple_vbpc = capacitor("Xdecouple_vbpc", column_x, decouple_vbn["plate"][3] + 2.0,
                          right=True)
hook(decouple_vbpc, pmos)

# DROP RESISTOR AND VBP DECOUPLING BESIDE THE PMOS BAND
heads, x1, _ = resistor("Xdrop_vbpc", x_pmos + WELL_MARGIN + 2.5, pmos.y + 0.5)
lead("vdd", heads["vdd"], pmos.tracks["vdd"])
lead("vbpc_top", heads["vbpc_top"], pmos.tracks["vbpc_top"])
decouple_vbp = capacitor("Xdecouple_vbp", x1 + 7.0, pmos.y)
hook(decouple_vbp, pmos)

# ROUTING BETWEEN BANDS
# A net that spans bands has one Metal5 trunk over the PMOS band, and each band's track of
# that net reaches it.
TRUNKS = {}
for offset, net in enumerate(["vbpi", "gate", "kick", "enb", "vbp", "vbpc", "vbn", "vbnc_raw",
                              "vss", "vdd", "pullup"]):
    TRUNKS[net] = 12.0 + offset * 2.6

spans = {}
tracks((nmos, pmos, pullup_band), TRUNKS, REACH, spans)
for net, x in TRUNKS.items():
    trunk(net, x, min(spans[net]), max(spans[net]))

TOP.connect()
TOP.check()

# LABELS
# Ports on their tracks, at the left end
PORTS = {"vdd": pmos, "vss": nmos, "sgnd": nmos, "en": pmos, "enb": nmos, "vbp": pmos,
         "vbpc": pmos, "vbn": nmos, "vbnc": nmos}
for net, band in PORTS.items():
    y = band.tracks[net]
    left = min(b[0] for n, b in TOP.wires[METAL4] if n == net and abs((b[1] + b[3]) / 2 - y) < 1e-3)
    TOP.label(net, METAL4, left + 0.4, y)

finish()
