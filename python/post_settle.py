import argparse
import sys

from post import run, run_folder
from settling import settling_time, tail, window_mean
import spicedata
from spicedata import SpiceDataError, read_wrdata

USAGE = """\
The settle bench steps the output up at rise_edge and down at fall_edge and
writes the record and its parameters (seconds and volts, plain numbers):

  .csparam rise_edge={rise_edge}
  .csparam fall_edge={fall_edge}
  ...
  set wr_singlescale
  set wr_vecnames
  wrdata settle.txt v(out)
  echo "rise_edge = $&rise_edge" > settle.par
  echo "fall_edge = $&fall_edge" >> settle.par
  echo "window = 50e-9" >> settle.par
  echo "tolerance = 0.5e-3" >> settle.par
  echo "expected_high = 1.8" >> settle.par
  echo "expected_low = 0.8" >> settle.par

Each step's final value is the time-weighted mean over the window before
the next edge (the record end for the falling step), and the output must
stay inside the band for hold (default: window) before that point. Edges
are the start of the input transition. A step whose final value lies more
than 5 mV from its expected level (optional keys expected_high and
expected_low, four times the input) has not settled at all, and its time
is the whole step. The slow tail of each step is fitted and printed as
tail_rise_ns and tail_fall_ns (time constants) with its size.
"""

KEYS = {"rise_edge", "fall_edge", "window", "tolerance"}
OPTIONAL = {"hold", "expected_high", "expected_low"}
LEVEL_TOLERANCE = 5e-3  # V


def read_parameters(path):
    return spicedata.read_parameters(path, KEYS, OPTIONAL)


def main(argv):
    parser = argparse.ArgumentParser(
        description="Settling times of the rising and falling steps in settle.txt "
                    "and settle.par in $SIGNOFF_DIR.",
        epilog=USAGE, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.parse_args(argv)

    folder = run_folder()
    parameters = read_parameters(folder / "settle.par")
    time, vectors = read_wrdata(folder / "settle.txt", names=["v(out)"], scale_name="time")
    out = vectors["v(out)"]
    if out.dtype.kind == "c":
        raise ValueError("v(out) is complex, settle.txt must come from a transient run")

    rise, fall = parameters["rise_edge"], parameters["fall_edge"]
    window = parameters["window"]
    hold = parameters.get("hold", window)
    if not time[0] < rise < fall < time[-1]:
        raise ValueError(f"edges at {rise:.4g} and {fall:.4g} s do not lie in order "
                         f"inside the record ({time[0]:.4g} to {time[-1]:.4g} s)")

    # STEP DIRECTIONS
    low_before = window_mean(time, out, max(time[0], rise - window), rise)
    high = window_mean(time, out, fall - window, fall)
    low = window_mean(time, out, time[-1] - window, time[-1])
    if not (high > low_before and high > low):
        raise ValueError(f"output goes {low_before:.4g} -> {high:.4g} -> {low:.4g} V, "
                         "the step at rise_edge does not rise and fall back")

    common = dict(tolerance=parameters["tolerance"], window=window, hold=hold)
    rising = settling_time(time, out, rise, end=fall, **common)
    falling = settling_time(time, out, fall, **common)
    comments = [f"final values {high:.6g} V after the rise, {low:.6g} V after the fall"]

    # LEVELS REACHED
    # A stuck or dead output settles at once, so a step that ends away from its
    # expected level is given the whole step as its time.
    for name, final, length in (("high", high, fall - rise), ("low", low, time[-1] - fall)):
        expected = parameters.get(f"expected_{name}")
        if expected is not None and abs(final - expected) > LEVEL_TOLERANCE:
            comments.append(f"final {name} level {final:.6g} V, expected {expected:.6g} V")
            if name == "high":
                rising = length
            else:
                falling = length

    # SLOW TAILS
    floor = parameters["tolerance"] / 20
    tau_rise, size_rise, _ = tail(time, out, rise, high, end=fall, floor=floor)
    tau_fall, size_fall, _ = tail(time, out, fall, low, floor=floor)
    comments.append(f"tails {size_rise * 1e3:.3g} mV after the rise, "
                    f"{size_fall * 1e3:.3g} mV after the fall")
    figures = [("ts_rise_ns", rising * 1e9), ("ts_fall_ns", falling * 1e9),
               ("ts_ns", max(rising, falling) * 1e9),
               ("tail_rise_ns", tau_rise * 1e9), ("tail_fall_ns", tau_fall * 1e9)]
    return figures, comments


if __name__ == "__main__":
    sys.exit(run(main))
