import argparse
import os
import sys

import numpy as np

import gmid
from headroom import Device, margins, worst
from post import run, run_folder
from spicedata import read_wrdata

USAGE = """\
The op bench writes the nets around every core device against time:

  set wr_singlescale
  set wr_vecnames
  wrdata op.txt vdd inp inn out vbp vbpc vbn vbnc out1 cn cnd tail tailc mg da db sa sb
          ga gb na nb pa pb md lv

Vds and Vgs come from those nets, Vdsat from the gm/ID tables of
python/gmid.py at the corner's process and temperature (built when
missing), at the device's Vgs, Vsb, Vds and length. The output must sit at
four times the input, within 5 mV, at every instant read, otherwise the
margins describe a circuit that is not working and no figure is printed.
"""

# CORE DEVICES, as in spice/stage1.spice and spice/stage2.spice
# The chopper switches work in triode and have no margin to keep.
CORE = [
    Device("Mt", "pmos", "tailc", "vbp", "vdd", "vdd", 1.0),
    Device("Mtc", "pmos", "tail", "vbpc", "tailc", "vdd", 0.5),
    Device("Ma", "pmos", "na", "ga", "tail", "tail", 1.0),
    Device("Mb", "pmos", "nb", "gb", "tail", "tail", 1.0),
    Device("Msa", "nmos", "na", "vbn", "vss", "vss", 4.0),
    Device("Msb", "nmos", "nb", "vbn", "vss", "vss", 4.0),
    Device("Mca", "nmos", "out1", "vbnc", "cn", "vss", 1.0),
    Device("Mcb", "nmos", "md", "vbnc", "cnd", "vss", 1.0),
    Device("Mcl", "nmos", "mg", "lv", "md", "vss", 0.45),
    Device("Mfs", "pmos", "lv", "vbp", "vdd", "vdd", 1.0),
    Device("Mf", "pmos", "vss", "out1", "lv", "lv", 1.0),
    Device("Mma", "pmos", "da", "mg", "sa", "vdd", 1.0),
    Device("Mmb", "pmos", "db", "mg", "sb", "vdd", 1.0),
    Device("Mpa", "pmos", "out1", "vbpc", "pa", "vdd", 0.5),
    Device("Mpb", "pmos", "mg", "vbpc", "pb", "vdd", 0.5),
    Device("Mn", "nmos", "out", "out1", "vss", "vss", 0.45),
    Device("Ml", "pmos", "out", "vbp", "vdd", "vdd", 1.0),
]
NETS = sorted({net for device in CORE for net in
               (device.drain, device.gate, device.source, device.bulk)} - {"vss"} | {"inp", "out"})
LEVEL_TOLERANCE = 5e-3  # V


def main(argv):
    parser = argparse.ArgumentParser(
        description="Least Vds - Vdsat of the core's devices from op.txt in $SIGNOFF_DIR.",
        epilog=USAGE, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--at", type=float, nargs="+", required=True, metavar="SECONDS",
                        help="instants at which the nets are read")
    parser.add_argument("--tables", default=str(gmid.TABLES), help="folder of the gm/ID tables")
    options = parser.parse_args(argv)

    process, temp = os.environ.get("SIGNOFF_PROCESS"), os.environ.get("SIGNOFF_TEMP")
    if not process or temp is None:
        raise ValueError("SIGNOFF_PROCESS and SIGNOFF_TEMP must be set")
    tables = {kind: gmid.read_table(kind, process, float(temp), options.tables)
              for kind in ("nmos", "pmos")}

    def saturation(kind, length, vgs, vsb, vds):
        return gmid.vdsat(tables[kind], length, vgs, vsb, vds)

    time, vectors = read_wrdata(run_folder() / "op.txt", names=NETS, scale_name="time")
    comments, found = [], []
    for instant in options.at:
        if not time[0] <= instant <= time[-1]:
            raise ValueError(f"{instant:.4g} s lies outside the record")
        nets = {name: float(np.interp(instant, time, vectors[name])) for name in NETS}
        if abs(nets["out"] - 4 * nets["inp"]) > LEVEL_TOLERANCE:
            raise ValueError(f"output {nets['out']:.4g} V at {instant:.4g} s, expected four "
                             f"times {nets['inp']:.4g} V")
        comments.append(f"out {nets['out']:.4g} V")
        for margin in margins(nets, CORE, saturation):
            comments.append(f"{margin.device:<4} vds {margin.vds * 1e3:7.1f} vdsat "
                            f"{margin.vdsat * 1e3:6.1f} margin {margin.margin * 1e3:7.1f} mV")
            found.append(margin)
    least = worst(found)
    comments.append(f"least margin: {least.device} at {least.margin * 1e3:.1f} mV")
    return [("margin_mv", least.margin * 1e3)], comments


if __name__ == "__main__":
    sys.exit(run(main))
