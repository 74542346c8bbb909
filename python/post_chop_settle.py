import argparse
import sys

import numpy as np

from post import run, run_folder
from settling import settling_time, window_mean
import spicedata
from spicedata import read_wrdata

USAGE = """\
The chop_settle bench toggles chop at each instant of toggles, and each step
runs to the matching instant of ends, at an output level given in levels.
It writes the record and those lists (seconds and volts):

  wrdata chop_settle.txt v(out)
  echo "toggles = 8e-6 9.5e-6 ..." > chop_settle.par
  echo "ends = 9.5e-6 11e-6 ..." >> chop_settle.par
  echo "levels = 0.3 0.3 ..." >> chop_settle.par
  echo "window = 200e-9" >> chop_settle.par
  echo "tolerance = 80e-6" >> chop_settle.par

After each toggle the output must settle to the new state's level, the
time-weighted mean over the window before the step's end, and stay within
tolerance of it. A toggle that never moves the output out of the band
settles at once. A step whose level lies more than 20 mV from its expected
level is not working and fails the run.
"""

LISTS = ("toggles", "ends", "levels")
NUMBERS = ("window", "tolerance")
LEVEL_TOLERANCE = 20e-3  # V, room for a 3-sigma offset at out


def read_parameters(path):
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        key, equals, text = (part.strip() for part in line.partition("="))
        if not equals or key not in LISTS + NUMBERS or key in values:
            raise ValueError(f"{path}:{number}: expected one of {', '.join(LISTS + NUMBERS)} "
                             "= number, each once")
        items = [spicedata.parse_number(item, f"{path}:{number}") for item in text.split()]
        if key in NUMBERS and len(items) != 1:
            raise ValueError(f"{path}:{number}: {key} takes one number")
        values[key] = items if key in LISTS else items[0]
    missing = set(LISTS + NUMBERS) - set(values)
    if missing:
        raise ValueError(f"{path}: no {', '.join(sorted(missing))}")
    if len({len(values[key]) for key in LISTS}) != 1 or not values["toggles"]:
        raise ValueError(f"{path}: toggles, ends and levels differ in length or are empty")
    return values


def main(argv):
    parser = argparse.ArgumentParser(
        description="Settling of out after each chop toggle, from chop_settle.txt and "
                    "chop_settle.par in $SIGNOFF_DIR.",
        epilog=USAGE, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.parse_args(argv)

    folder = run_folder()
    parameters = read_parameters(folder / "chop_settle.par")
    time, vectors = read_wrdata(folder / "chop_settle.txt", names=["v(out)"], scale_name="time")
    out = vectors["v(out)"]
    if out.dtype.kind == "c":
        raise ValueError("v(out) is complex, chop_settle.txt must come from a transient run")

    window, tolerance = parameters["window"], parameters["tolerance"]
    comments, times = [], []
    for toggle, end, level in zip(*(parameters[key] for key in LISTS)):
        final = window_mean(time, out, end - window, end)
        if abs(final - level) > LEVEL_TOLERANCE:
            raise ValueError(f"out {final:.6g} V before {end:.4g} s, expected {level:.4g} V")
        before = window_mean(time, out, toggle - window, toggle)
        stretch = (time > toggle) & (time <= end)
        if np.all(np.abs(out[stretch] - final) <= tolerance):
            settled = 0.0
        else:
            settled = settling_time(time, out, toggle, tolerance, final=final, window=window,
                                    end=end)
        comments.append(f"toggle at {toggle * 1e6:.4g} us, out {level:.4g} V: step "
                        f"{(final - before) * 1e6:+.1f} uV, settled in {settled * 1e9:.1f} ns")
        times.append(settled)
    return [("ts_ns", max(times) * 1e9)], comments


if __name__ == "__main__":
    sys.exit(run(main))
