import argparse
import sys

from noise import read_noise, readout
from post import run, run_folder

USAGE = """\
The noise bench writes the spectral densities, squared and with every
device's contribution (the trailing 1 is the points-per-summary argument
that makes ngspice keep them), as an ASCII raw file:

  set sqrnoise
  noise v(out) vin dec 20 1k 10meg 1
  setplot previous
  set filetype=ascii
  write noise.raw

wrdata cannot be used here because ngspice names some noise terms with
spaces. Exclusions are shell-style patterns on the device names that
ngspice gives (rs, n.xdut.xcore.x64.nr1). Thermal groups name a block's
instance path and a kit device (xdut.xdivider:rppd), because extraction
renumbers the devices inside a drawn block.
"""


def group(text):
    block, _, kind = text.rpartition(":")
    if not block or not kind:
        raise ValueError(f"thermal group '{text}' is not BLOCK:KIND")
    return block, kind


def main(argv):
    parser = argparse.ArgumentParser(
        description="Input-referred noise and device contributions from noise.raw "
                    "in $SIGNOFF_DIR.",
        epilog=USAGE, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--file", default="noise.raw", help="raw file in the run folder")
    parser.add_argument("--frequency", type=float, default=100e3, help="readout frequency in Hz")
    parser.add_argument("--exclude", nargs="*", default=[], metavar="PATTERN",
                        help="devices left out of the input-referred figure (the source resistor)")
    parser.add_argument("--thermal", nargs="*", default=[], metavar="BLOCK:KIND",
                        help="kit devices inside a block that must make noise, shorted dummies "
                             "aside (xdut.xdivider:rppd)")
    options = parser.parse_args(argv)

    data = read_noise(run_folder() / options.file)
    result = readout(data, options.frequency, exclude=options.exclude,
                     thermal=[group(text) for text in options.thermal])

    total = sum(value ** 2 for value in result.devices.values())
    comments = [f"noise at {result.frequency:.6g} Hz, gain {result.gain:.6g}",
                f"{'device':<40} {'out nV/rtHz':>12} {'in nV/rtHz':>12} {'share %':>8}"]
    for name, value in sorted(result.devices.items(), key=lambda item: -item[1]):
        comments.append(f"{name:<40} {value * 1e9:12.4g} {value / result.gain * 1e9:12.4g} "
                        f"{100 * value ** 2 / total:8.3g}")
    for (block, kind), (active, silent, value) in result.groups.items():
        comments.append(f"{kind} inside {block}: {len(active)} make {value * 1e9:.4g} nV/rtHz "
                        f"at out, {len(silent)} silent (shorted dummies)")
    return [("en_nv", result.input_density * 1e9)], comments


if __name__ == "__main__":
    sys.exit(run(main))
