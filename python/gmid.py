import argparse
import concurrent.futures
import csv
import math
import os
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit

LENGTHS = {"nmos": [0.45, 1.0, 2.0, 4.0], "pmos": [0.4, 0.5, 1.0, 2.0, 4.0]}
SOURCE_BULK = [0.0, 0.3, 0.6, 0.9]  # V, magnitude
DRAIN = [0.3, 0.8, 1.8]  # V, magnitude; 0.8 V is the sizing table
WIDTH = 10.0  # um
FIELDS = ["l_um", "vsb", "vds", "vgs", "id_ua_per_um", "gm_id", "gm_gds", "ft_ghz", "vdsat", "vth"]
OPVARS = ["ids", "gm", "gds", "cgg", "vdss", "vth"]
TABLES = pathlib.Path(__file__).resolve().parent.parent / "build" / "gmid"


def table_name(device, process, temp):
    return f"{device}_{process}_{float(temp):g}.csv"


def sweep(device, process, temp, length, vsb, vds, folder):
    sign = 1 if device == "nmos" else -1
    inst = f"@n.xm1.nsg13_hv_{device}"
    saves = " ".join(f"{inst}[{v}]" for v in OPVARS)
    deck = f"""* gm/ID sweep {device} l={length}u vsb={vsb} vds={vds} {process} {temp} C
{kit.header_for(process, temp)}
Vg g 0 0
Vd d 0 {sign * vds}
Vb b 0 {-sign * vsb}
XM1 d g 0 b sg13_hv_{device} w={WIDTH}u l={length}u
.save {saves}
.control
set wr_singlescale
set wr_vecnames
dc Vg 0 {sign * 1.6} {sign * 0.01}
wrdata sweep.txt {saves}
.endc
.end
"""
    run_dir = pathlib.Path(folder) / f"{device}_{process}_{temp:g}_{length}_{vsb}_{vds}"
    kit.run(deck, run_dir)
    data = numpy.loadtxt(run_dir / "sweep.txt", skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(OPVARS) + 1 or not numpy.all(numpy.isfinite(data)):
        raise RuntimeError(f"garbled sweep in {run_dir}")
    vgs, ids, gm, gds, cgg, vdss, vth = data.T
    ids, gm, gds, cgg = abs(ids), abs(gm), abs(gds), abs(cgg)
    rows = []
    for k in range(len(vgs)):
        if ids[k] < 1e-9 * WIDTH:
            continue
        rows.append([length, vsb, vds, abs(vgs[k]), ids[k] / WIDTH * 1e6, gm[k] / ids[k], gm[k] / gds[k],
                     gm[k] / (2 * math.pi * cgg[k]) * 1e-9, abs(vdss[k]), abs(vth[k])])
    return rows


def build(out, conditions, workers):
    """Tables for each (process, temp) in conditions, written atomically."""
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        for process, temp in conditions:
            for device, lengths in LENGTHS.items():
                for length in lengths:
                    for vsb in SOURCE_BULK:
                        for vds in DRAIN:
                            jobs[(device, process, temp, length, vsb, vds)] = pool.submit(
                                sweep, device, process, temp, length, vsb, vds, out / "runs")
    for process, temp in conditions:
        for device, lengths in LENGTHS.items():
            path = out / table_name(device, process, temp)
            partial = path.with_suffix(f".{os.getpid()}.part")
            with open(partial, "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(FIELDS)
                for length in lengths:
                    for vsb in SOURCE_BULK:
                        for vds in DRAIN:
                            for row in jobs[(device, process, temp, length, vsb, vds)].result():
                                writer.writerow([f"{value:.6g}" for value in row])
            partial.replace(path)
    return out


def read_table(device, process, temp, out=TABLES):
    """Rows of one table, built first when it is missing."""
    path = pathlib.Path(out) / table_name(device, process, temp)
    if not path.exists():
        build(out, [(process, float(temp))], workers=1)
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) != set(FIELDS):
        raise ValueError(f"{path}: not a gm/ID table")
    return {key: numpy.array([float(row[key]) for row in rows]) for key in FIELDS}


def _curve(table, length, vsb, vds):
    mask = ((numpy.abs(table["l_um"] - length) < 1e-9) & (numpy.abs(table["vsb"] - vsb) < 1e-9)
            & (numpy.abs(table["vds"] - vds) < 1e-9))
    if not numpy.any(mask):
        raise ValueError(f"no rows for L = {length} um, Vsb = {vsb} V, Vds = {vds} V")
    return {key: value[mask] for key, value in table.items()}


def _bracket(grid, value):
    """Neighbouring grid points and the share of the way from the first to the second."""
    upper = min(max(int(numpy.searchsorted(grid, value, side="right")), 1), len(grid) - 1)
    share = (value - grid[upper - 1]) / (grid[upper] - grid[upper - 1])
    return grid[upper - 1], grid[upper], share


def vdsat(table, length, vgs, vsb, vds=DRAIN[1]):
    """Vdsat at a gate, body and drain bias, linear in each between the swept values.

    Vsb must lie inside the swept range. Vds is held to it, because Vdsat
    moves only by its slight drain dependence beyond the ends.
    """
    if not SOURCE_BULK[0] <= vsb <= SOURCE_BULK[-1]:
        raise ValueError(f"Vsb of {vsb:.3g} V lies outside the tables' {SOURCE_BULK[0]} "
                         f"to {SOURCE_BULK[-1]} V")
    vds = min(max(vds, DRAIN[0]), DRAIN[-1])
    body_low, body_high, body_share = _bracket(SOURCE_BULK, vsb)
    drain_low, drain_high, drain_share = _bracket(DRAIN, vds)
    corners = {}
    for body in (body_low, body_high):
        for drain in (drain_low, drain_high):
            curve = _curve(table, length, body, drain)
            if not curve["vgs"][0] <= vgs <= curve["vgs"][-1]:
                raise ValueError(f"Vgs of {vgs:.3g} V lies outside the table at L = {length} um")
            corners[body, drain] = float(numpy.interp(vgs, curve["vgs"], curve["vdsat"]))
    low = corners[body_low, drain_low] + drain_share * (corners[body_low, drain_high]
                                                        - corners[body_low, drain_low])
    high = corners[body_high, drain_low] + drain_share * (corners[body_high, drain_high]
                                                          - corners[body_high, drain_low])
    return low + body_share * (high - low)


def lookup(table, length, gm_id):
    """Interpolate one row at a given gm/ID (strong-inversion side of its peak, Vsb 0)."""
    curve = _curve(table, length, 0.0, DRAIN[1])
    peak = int(numpy.argmax(curve["gm_id"]))
    if gm_id > curve["gm_id"][peak]:
        raise SystemExit(f"gm/ID {gm_id} above the peak {curve['gm_id'][peak]:.1f}")
    side = slice(peak, None)
    order = numpy.argsort(curve["gm_id"][side])
    return {key: float(numpy.interp(gm_id, curve["gm_id"][side][order], curve[key][side][order]))
            for key in FIELDS}


def main():
    parser = argparse.ArgumentParser(description="gm/ID tables of sg13_hv_nmos and sg13_hv_pmos from ngspice sweeps")
    parser.add_argument("--out", default=str(TABLES))
    sub = parser.add_subparsers(dest="command", required=True)
    make = sub.add_parser("build")
    make.add_argument("--workers", type=int, default=4)
    look = sub.add_parser("lookup")
    look.add_argument("device", choices=LENGTHS)
    look.add_argument("corner", choices=kit.CORNERS)
    look.add_argument("length", type=float)
    look.add_argument("gm_id", type=float)
    args = parser.parse_args()
    if args.command == "build":
        conditions = sorted({(c["process"], float(c["temp"])) for c in kit.CORNERS.values()})
        build(args.out, conditions, args.workers)
        print(f"gm/ID tables written to {args.out}")
    else:
        corner = kit.CORNERS[args.corner]
        table = read_table(args.device, corner["process"], corner["temp"], args.out)
        row = lookup(table, args.length, args.gm_id)
        print("  ".join(f"{k}={v:.4g}" for k, v in row.items()))


if __name__ == "__main__":
    main()
