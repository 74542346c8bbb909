import argparse
import sys

from loopgain import margins
from post import run, run_folder
from spicedata import read_wrdata

USAGE = """\
The loop bench writes the loop gain t (closed loop = A / (1 + t)) from an
AC sweep that starts where t is still positive real and ends below unity:

  set wr_singlescale
  set wr_vecnames
  wrdata loop.txt t

gm_db is left out when the phase stays above -180 deg over the sweep, and
peak_db (the highest local maximum of the loop gain above the last unity
crossing) when the gain falls all the way to the end of the sweep.
"""


def main(argv):
    parser = argparse.ArgumentParser(
        description="Phase margin, gain margin and peak loop gain from loop.txt in $SIGNOFF_DIR.",
        epilog=USAGE, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--file", default="loop.txt", help="data file in the run folder")
    options = parser.parse_args(argv)

    path = run_folder() / options.file
    frequency, vectors = read_wrdata(path, names=["t"], scale_name="frequency")
    if set(vectors) != {"t"} or vectors["t"].dtype.kind != "c":
        raise ValueError(f"{path}: header must be 'frequency t t' (complex t only)")
    result = margins(frequency, vectors["t"])

    figures = [("pm_deg", result.pm)]
    comments = []
    if result.gm is None:
        comments.append(f"gain margin undecided, phase stays above -180 deg up to "
                        f"{frequency[-1]:.4g} Hz")
    else:
        figures.append(("gm_db", result.gm))
    if result.peak is None:
        comments.append("no peak above the last unity crossing, the loop gain falls "
                        f"up to {frequency[-1]:.4g} Hz")
    else:
        figures.append(("peak_db", result.peak))
        comments.append(f"peak at {result.fpeak / 1e6:.6g} MHz")
    figures += [("crossings", len(result.crossings)), ("fc_mhz", result.fc / 1e6)]
    for crossing, margin in zip(result.crossings, result.margins):
        comments.append(f"unity crossing at {crossing / 1e6:.6g} MHz, margin {margin:.4g} deg")
    return figures, comments


if __name__ == "__main__":
    sys.exit(run(main))
