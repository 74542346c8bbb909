import argparse
import concurrent.futures
import csv
import math
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit

LENGTHS = {"nmos": [0.45, 1.0, 2.0, 4.0], "pmos": [0.4, 1.0, 2.0, 4.0]}
WIDTH = 10.0  # um
VDS = 0.8     # V, magnitude
FIELDS = ["l_um", "vgs", "id_ua_per_um", "gm_id", "gm_gds", "ft_ghz", "vdsat", "vth"]
OPVARS = ["ids", "gm", "gds", "cgg", "vdss", "vth"]


def sweep(device, corner, length, folder):
    sign = 1 if device == "nmos" else -1
    inst = f"@n.xm1.nsg13_hv_{device}"
    saves = " ".join(f"{inst}[{v}]" for v in OPVARS)
    deck = f"""* gm/ID sweep {device} l={length}u {corner}
{kit.header(corner)}
Vg g 0 0
Vd d 0 {sign * VDS}
XM1 d g 0 0 sg13_hv_{device} w={WIDTH}u l={length}u
.save {saves}
.control
set wr_singlescale
set wr_vecnames
dc Vg 0 {sign * 1.6} {sign * 0.01}
wrdata sweep.txt {saves}
.endc
.end
"""
    run_dir = pathlib.Path(folder) / f"{device}_{corner}_{length}"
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
        rows.append([length, abs(vgs[k]), ids[k] / WIDTH * 1e6, gm[k] / ids[k], gm[k] / gds[k],
                     gm[k] / (2 * math.pi * cgg[k]) * 1e-9, abs(vdss[k]), abs(vth[k])])
    return rows


def build(out, workers):
    out = pathlib.Path(out)
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        for device, lengths in LENGTHS.items():
            for corner in kit.CORNERS:
                for length in lengths:
                    jobs[(device, corner, length)] = pool.submit(sweep, device, corner, length, out / "runs")
    for device in LENGTHS:
        for corner in kit.CORNERS:
            with open(out / f"{device}_{corner}.csv", "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(FIELDS)
                for length in LENGTHS[device]:
                    for row in jobs[(device, corner, length)].result():
                        writer.writerow([f"{value:.6g}" for value in row])
    print(f"gm/ID tables written to {out}")


def lookup(out, device, corner, length, gm_id):
    """Interpolate one table row at a given gm/ID (on the strong-inversion side of its peak)."""
    rows = [r for r in csv.DictReader(open(pathlib.Path(out) / f"{device}_{corner}.csv"))
            if abs(float(r["l_um"]) - length) < 1e-9]
    if not rows:
        raise SystemExit(f"no rows for {device} L={length} at {corner}")
    table = {k: numpy.array([float(r[k]) for r in rows]) for k in FIELDS}
    peak = int(numpy.argmax(table["gm_id"]))
    side = slice(peak, None)
    order = numpy.argsort(table["gm_id"][side])
    result = {k: float(numpy.interp(gm_id, table["gm_id"][side][order], table[k][side][order])) for k in FIELDS}
    if gm_id > table["gm_id"][peak]:
        raise SystemExit(f"gm/ID {gm_id} above the peak {table['gm_id'][peak]:.1f}")
    return result


def main():
    parser = argparse.ArgumentParser(description="gm/ID tables of sg13_hv_nmos and sg13_hv_pmos from ngspice sweeps")
    parser.add_argument("--out", default="build/gmid")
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
        build(args.out, args.workers)
    else:
        row = lookup(args.out, args.device, args.corner, args.length, args.gm_id)
        print("  ".join(f"{k}={v:.4g}" for k, v in row.items()))


if __name__ == "__main__":
    main()
