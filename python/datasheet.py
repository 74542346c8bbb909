import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from loopgain import margins
from model_record import CONVERSIONS, RATE
from noise import read_noise
from settling import window_mean
import post_settle
from spicedata import SpiceDataError, read_parameters, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff/cesdriveamp.toml")
VALUES = Path("build/signoff/cesdriveamp/spec/values.csv")
OUT = Path("build/datasheet")
DOC = Path("doc")
COMPARE = Path("build/compare")
PENDING = Path("signoff/pending")
GDS = Path("build/gds")

HEADER = ["row", "where", "value", "unit", "netlist"]
MODEL_BENCHES = {"model", "record"}  # benches that simulate the Verilog-A model
DECIBEL_VECTORS = {"gain", "rejection"}  # real vectors that closed.sp and ground.sp write in dB
MAX_PNG_BYTES = 100_000
MID_OUTPUT = "1.65"

# Files of a run folder that are never a curve
RUN_FILES = {"run.sp", "run.log", "run.log.cmd", "cells.spice", "post.log", "post.log.cmd",
             "settle.par"}

# CHARACTERISATION GRID
GRID_ROWS = [
    ("noise", "input-referred noise at 100 kHz, out 1.65 V"),
    ("bandwidth", "closed-loop -3 dB bandwidth"),
    ("phase_margin", "phase margin, out 1.65 V"),
    ("settling", "1 V step settled to 0.5 mV"),
    ("ground_rejection", "rejection of 1 MHz ripple on vss"),
    ("supply_current", "supply current, out 1.65 V"),
]
GRID_GROUPS = [(["noise", "loop"], [f"vout={MID_OUTPUT}"]),
               (["closed", "settle", "ground", "current"], [])]  # only noise and loop take vout
TEMPERATURES = ["-40", "27", "85"]
SUPPLIES = ["3.0", "3.6"]  # 3.3 V is the 27 C run
JOBS = 3


class DatasheetError(Exception):
    pass


# CONFIGURATION

def load_config(path):
    """Read a configuration and the files it includes into one table."""
    merged = {"corner": [], "spec": [], "bench": [], "cell": [], "library": {}}
    seen = set()

    def visit(file):
        file = Path(file)
        if file in seen:
            return
        seen.add(file)
        try:
            with open(ROOT / file if not file.is_absolute() else file, "rb") as handle:
                data = tomllib.load(handle)
        except FileNotFoundError:
            raise DatasheetError(f"{file}: configuration is missing") from None
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{file}: {error}") from None
        includes = data.get("include", [])
        for included in [includes] if isinstance(includes, str) else includes:
            visit(included)
        for key in ("corner", "spec", "bench", "cell"):
            merged[key].extend(data.get(key, []))
        merged["library"].update(data.get("library", {}))

    visit(path)
    if not merged["spec"]:
        raise DatasheetError(f"{path}: no [[spec]] rows")
    return merged


def figure_source(bench, config):
    """Where a figure of this bench comes from, by the configuration's layout keys.

    signoff's own netlist column says schematic whenever any block of a bench is
    undrawn, so it is never used here.
    """
    if bench in MODEL_BENCHES:
        return "model"
    cells = list(config["library"].get("cells", []))
    drawn = [cell["name"] for cell in config["cell"] if cell.get("layout")]
    if not drawn:
        return "schematic"
    undrawn = [cell for cell in cells if cell not in drawn]
    text = f"{join_words(drawn)} extracted"
    if undrawn:
        text += f", with {join_words(undrawn)} from their netlists"
    return text


def join_words(words):
    words = list(words)
    if len(words) < 2:
        return "".join(words)
    return ", ".join(words[:-1]) + " and " + words[-1]


# VALUES

@dataclass
class Entry:
    where: str
    value: float


@dataclass
class Row:
    name: str
    about: str
    bench: str
    unit: str
    low: float = None
    high: float = None
    stretch: bool = False
    entries: list = field(default_factory=list)
    status: str = ""


def read_values(path):
    """Rows of a values.csv in file order, each with its unit and entries."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise DatasheetError(f"{path}: values file is missing") from None
    except UnicodeDecodeError:
        raise DatasheetError(f"{path}: not a text file") from None
    records = list(csv.reader(text.splitlines()))
    if not records or records[0] != HEADER:
        raise DatasheetError(f"{path}: header must be {','.join(HEADER)}")
    rows = {}
    for number, record in enumerate(records[1:], start=2):
        if len(record) != len(HEADER):
            raise DatasheetError(f"{path}:{number}: {len(record)} fields, expected {len(HEADER)}")
        name, where, text_value, unit, _ = record
        if not name or not where:
            raise DatasheetError(f"{path}:{number}: row or condition is empty")
        try:
            value = float(text_value)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: '{text_value}' is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value '{text_value}' is not finite")
        unit_seen, entries = rows.setdefault(name, (unit, []))
        if unit != unit_seen:
            raise DatasheetError(f"{path}:{number}: row {name} changes unit from "
                                 f"'{unit_seen}' to '{unit}'")
        entries.append(Entry(where, value))
    if not rows:
        raise DatasheetError(f"{path}: no values")
    return rows


def build_rows(values, config):
    rows = []
    for spec in config["spec"]:
        bench, _, _ = spec["figure"].partition(".")
        unit, entries = values.get(spec["name"], (spec.get("unit", ""), []))
        rows.append(Row(name=spec["name"], about=spec.get("about", spec["name"]), bench=bench,
                        unit=unit, low=spec.get("min"), high=spec.get("max"),
                        stretch=spec.get("stretch", False), entries=entries))
    unknown = sorted(set(values) - {row.name for row in rows})
    if unknown:
        raise DatasheetError(f"values for rows that the configuration lacks: {', '.join(unknown)}")
    return rows


def corner_of(where):
    return where.replace(",", " ").split()[0]


def check_corners(rows, config):
    """Refuse a values.csv that does not hold every corner, such as one left by signoff sim."""
    expected = {corner["name"] for corner in config["corner"]}
    found = {corner_of(entry.where) for row in rows for entry in row.entries}
    if found != expected:
        raise DatasheetError(
            f"values cover corners {', '.join(sorted(found)) or 'none'}, the configuration "
            f"names {', '.join(sorted(expected))}: not the values of a whole signoff run")


def summarise(row):
    """Worst, typical and best entries of a row; worst and best need a limit.

    Typical is the tt entry, or the middle of several tt entries (out 1.65 V
    for the output-range rows, the 1 us ramp for start-up).
    """
    entries = row.entries
    if not entries:
        return None, None, None
    typical_entries = [entry for entry in entries if corner_of(entry.where) == "tt"]
    typical = typical_entries[(len(typical_entries) - 1) // 2] if typical_entries else None
    if row.high is not None and row.low is None:
        worst = max(entries, key=lambda entry: entry.value)
        best = min(entries, key=lambda entry: entry.value)
    elif row.low is not None and row.high is None:
        worst = min(entries, key=lambda entry: entry.value)
        best = max(entries, key=lambda entry: entry.value)
    elif row.low is not None:
        def margin(entry):
            return min(entry.value - row.low, row.high - entry.value)
        worst = min(entries, key=margin)
        best = max(entries, key=margin)
    else:
        worst = best = None
    return worst, typical, best


def number(value):
    return f"{value:.4g}"


def condition(where):
    parts = where.replace(",", " ").split()
    words = [parts[0]]
    for part in parts[1:]:
        name, equals, text = part.partition("=")
        if not equals:
            return where
        if name == "vout":
            words.append(f"out {float(text):g} V")
        elif name == "tramp":
            words.append(f"ramp {engineering(float(text), 's')}")
        elif name == "temp":
            words.append(f"{float(text):g} C")
        elif name == "vdd":
            words.append(f"{float(text):g} V")
        else:
            words.append(f"{name} {text}")
    return ", ".join(words)


def engineering(value, unit):
    for scale, prefix in ((1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p")):
        if abs(value) >= scale:
            return f"{value / scale:g} {prefix}{unit}"
    return f"{value:g} {unit}"


def limit_text(row, stretch=None):
    parts = []
    if row.low is not None:
        parts.append(f"at least {number(row.low)}")
    if row.high is not None:
        parts.append(f"at most {number(row.high)}")
    text = " and ".join(parts) or "none"
    if stretch is not None:
        text += f" (stretch {limit_text(stretch)})"
    return text


def cell_text(entry, with_where):
    if entry is None:
        return ""
    if with_where:
        return f"{number(entry.value)} ({condition(entry.where)})"
    return number(entry.value)


def characteristics_table(rows, config):
    """The electrical characteristics as an RST list-table.

    A stretch row that judges the same figure as a binding row is folded into
    that row's limit.
    """
    stretch_of = {}
    shown = []
    for row in rows:
        twin = next((other for other in rows if other is not row and not other.stretch
                     and other.bench == row.bench and other.entries == row.entries
                     and other.entries), None)
        if row.stretch and twin is not None:
            stretch_of[twin.name] = row
        else:
            shown.append(row)

    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 30 12 16 8 8 6 8 12", "",
             "   * - Parameter", "     - Limit", "     - Worst", "     - Typical", "     - Best",
             "     - Unit", "     - Status", "     - Source"]
    for row in shown:
        worst, typical, best = summarise(row)
        name = row.about[0].upper() + row.about[1:]
        if row.stretch:
            name += " (stretch)"
        status = row.status or ("not measured" if not row.entries else "")
        lines += [f"   * - {name}",
                  f"     - {limit_text(row, stretch_of.get(row.name))}",
                  f"     - {cell_text(worst, len(row.entries) > 1)}",
                  f"     - {cell_text(typical, False)}",
                  f"     - {cell_text(best, False)}",
                  f"     - {row.unit}",
                  f"     - {status}",
                  f"     - {figure_source(row.bench, config)}"]
    return lines


def read_statuses(table_path, rows):
    """Each row's verdict word from signoff's table.md, keyed by its about text."""
    try:
        text = table_path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise DatasheetError(f"{table_path}: table is missing beside the values") from None
    by_about = {row.about: row for row in rows}
    found = 0
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) < 8 or cells[0] not in by_about:
            continue
        status = cells[-1]
        stretch = " (stretch)" if "(stretch)" in status else ""
        status = status.replace("(stretch)", "").strip()
        status = re.sub(r" on the (schematic|layout|extracted layout|model)$", "", status)
        by_about[cells[0]].status = status + stretch
        found += 1
    if found == 0:
        raise DatasheetError(f"{table_path}: no row of the configuration found")


# RUN RECORD

@dataclass
class RunRecord:
    values: Path
    stamp: str
    verdict: str
    changed: list


def describe_run(values_path):
    values_path = Path(values_path)
    stamp = datetime.fromtimestamp(values_path.stat().st_mtime, timezone.utc)
    report_path = values_path.parent.parent / "report.json"
    verdict, changed = "no report.json", []
    if report_path.exists():
        report = json.loads(report_path.read_text(encoding="utf-8"))
        verdict = report.get("verdict", "unknown")
        for name, digest in sorted(report.get("inputs", {}).items()):
            path = ROOT / name
            if not path.exists() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
                changed.append(name)
    return RunRecord(values=values_path, stamp=stamp.strftime("%Y-%m-%d %H:%M UTC"),
                     verdict=verdict, changed=changed)


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def run_label(record):
    try:
        shown = record.values.resolve().relative_to(ROOT)
    except ValueError:
        shown = record.values
    return f"signoff run of {CONFIG} ({shown}, {record.stamp})"


def record_note(rows, record):
    """A paragraph on the long record's SINAD, naming the run and bench it comes from."""
    lines = []
    for row in rows:
        if row.bench != "record" or not row.entries:
            continue
        _, typical, _ = summarise(row)
        lowest = min(row.entries, key=lambda entry: entry.value)
        text = (f"The {row.about} comes from the bench record of the {run_label(record)}, which "
                "fits the model again at each corner from its own transistor runs and then "
                f"samples {CONVERSIONS} conversions at {RATE / 1e6:g} MS/s. It is "
                f"{number(lowest.value)} {row.unit} at {condition(lowest.where)}")
        if typical is not None and typical is not lowest:
            text += f" and {number(typical.value)} {row.unit} at tt"
        lines += wrap(text + ".")
    return lines


# SIMULATIONS

def signoff_sim(arguments, out, log):
    command = ["signoff", "sim", *arguments, "--out", str(out)]
    print("running " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr, encoding="utf-8")
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-5:])
        raise DatasheetError(f"signoff sim failed ({result.returncode}), see {log}:\n{tail}")
    return result.stdout


def run_grid(folder, config_path, reuse):
    """Every grid bench at tt against temperature and supply, one folder a sweep and group."""
    runs = []
    for sweep, points in (("temp", TEMPERATURES), ("vdd", SUPPLIES)):
        for benches, extra in GRID_GROUPS:
            name = f"{sweep}_{'_'.join(benches)}"
            out = folder / name
            arguments = [str(config_path), *benches, "--corner", "tt",
                         "--at", f"{sweep}={','.join(points)}"]
            for item in extra:
                arguments += ["--at", item]
            arguments += ["-j", str(min(JOBS, len(points)))]
            if not (reuse and (out / "spec" / "values.csv").exists()):
                signoff_sim(arguments, out, folder / f"{name}.log")
            runs.append(out / "spec" / "values.csv")
    return runs


def read_grid(paths):
    """Grid figures as {row: {('temp', -40.0): value, ('vdd', 3.0): value}}."""
    grid = {}
    for path in paths:
        for name, (_, entries) in read_values(path).items():
            for entry in entries:
                settings = dict(part.split("=", 1) for part in entry.where.split()[1:]
                                if "=" in part)
                for key in ("temp", "vdd"):
                    if key in settings:
                        grid.setdefault(name, {})[(key, float(settings[key]))] = entry.value
    return grid


def grid_table(grid, rows):
    units = {row.name: row.unit for row in rows}
    columns = ([("temp", float(value)) for value in TEMPERATURES]
               + [("vdd", float(value)) for value in SUPPLIES[:1]] + [("vdd", 3.3)]
               + [("vdd", float(value)) for value in SUPPLIES[1:]])
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Figure at tt", "     - -40 C", "     - 27 C", "     - 85 C",
             "     - 3.0 V", "     - 3.3 V", "     - 3.6 V", "     - Unit"]
    for name, label in GRID_ROWS:
        figures = dict(grid.get(name, {}))
        if ("temp", 27.0) in figures:
            figures[("vdd", 3.3)] = figures[("temp", 27.0)]
        cells = [number(figures[column]) if column in figures else "not run"
                 for column in columns]
        lines += [f"   * - {label}"] + [f"     - {cell}" for cell in cells]
        lines += [f"     - {units.get(name, '')}"]
    return lines


def startup_deck(text):
    """benches/startup.sp with its waveform written to startup.txt after the transient."""
    lines = text.splitlines()
    index = next((number for number, line in enumerate(lines)
                  if line.strip().lower().startswith("tran ")), None)
    if index is None:
        raise DatasheetError("benches/startup.sp has no tran line to follow")
    added = ["set wr_singlescale", "set wr_vecnames", "wrdata startup.txt v(out) i(Vdd)",
             'echo "tramp = $&tramp_c" > startup.par', 'echo "tpd = $&tpd_c" >> startup.par']
    return "\n".join(lines[:index + 1] + added + lines[index + 1:]) + "\n"


def run_startup(folder, config_path, reuse):
    out = folder / "startup"
    if reuse and (out / "spec" / "values.csv").exists():
        return out / "spec" / "startup_curve"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "startup_curve.sp"
    deck.write_text(startup_deck((ROOT / "benches/startup.sp").read_text(encoding="utf-8")),
                    encoding="utf-8")
    configuration = folder / "startup.toml"
    configuration.write_text(
        f'include = "{config_path}"\n\n[[bench]]\nname = "startup_curve"\n'
        f'deck = "{deck.relative_to(ROOT) if deck.is_absolute() else deck}"\n',
        encoding="utf-8")
    signoff_sim([str(configuration), "startup_curve", "--corner", "tt,ss_cold,ff_cold",
                 "-j", str(JOBS)], out, folder / "startup.log")
    return out / "spec" / "startup_curve"


# CURVES

def read_curve(path):
    """A frequency curve in dB from a wrdata file or a CSV with a header."""
    if path.suffix == ".csv":
        with open(path, encoding="utf-8") as handle:
            records = list(csv.reader(handle))
        if len(records) < 3:
            raise DatasheetError(f"{path}: too few lines")
        header = [name.strip().lower() for name in records[0]]
        if "freq" not in header[0]:
            raise DatasheetError(f"{path}: first column is {header[0]}, not a frequency")
        table = np.array([[float(value) for value in record] for record in records[1:]])
        return table[:, 0], {name: table[:, index] for index, name in enumerate(header)
                             if index > 0}
    scale, vectors = read_wrdata(path, scale_name="frequency")
    curves = {}
    for name, values in vectors.items():
        if values.dtype.kind == "c":
            curves[name] = 20 * np.log10(np.abs(values))
        elif "db" in name.lower() or name in DECIBEL_VECTORS:
            curves[name] = values
        else:
            raise DatasheetError(f"{path}: {name} is real but not named as dB")
    return scale, curves


def find_curve(folder):
    """The first frequency curve in a run folder, or None when the bench wrote none."""
    if not folder.is_dir():
        return None
    for path in sorted(folder.iterdir()):
        if path.name in RUN_FILES or path.suffix not in (".txt", ".csv", ".dat"):
            continue
        try:
            frequency, curves = read_curve(path)
        except (DatasheetError, SpiceDataError, ValueError):
            continue
        if curves:
            name, values = next(iter(curves.items()))
            return path, frequency, values
    return None


def corner_folders(spec_folder, bench, corners, suffix=""):
    return [(corner, spec_folder / bench / f"{corner}{suffix}") for corner in corners]


class Plotter:
    def __init__(self, doc_folder):
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        import matplotlib.ticker as ticker
        self.plt = plt
        self.ticker = ticker
        self.doc = doc_folder
        self.made = []
        self.skipped = []

    def figure(self, rows=1, height=3.2):
        figure, axes = self.plt.subplots(rows, 1, figsize=(6.4, height * rows), sharex=rows > 1,
                                         squeeze=False)
        return figure, list(axes[:, 0])

    def save(self, figure, name):
        path = self.doc / name
        figure.tight_layout()
        figure.savefig(path, dpi=90)
        self.plt.close(figure)
        size = path.stat().st_size
        if size > MAX_PNG_BYTES:
            raise DatasheetError(f"{path}: {size} bytes, over {MAX_PNG_BYTES}")
        self.made.append((name, size))
        return name

    def skip(self, what, reason):
        print(f"skipped {what}: {reason}", flush=True)
        self.skipped.append((what, reason))
        return None


COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}


def plot_closed(plotter, spec_folder, corners):
    found = []
    for corner, folder in corner_folders(spec_folder, "closed", corners):
        curve = find_curve(folder)
        if curve is None:
            return plotter.skip("closed-loop response",
                                f"the run folder {shown(folder)} holds no frequency curve")
        found.append((corner, curve))
    figure, (axis,) = plotter.figure()
    for corner, (_, frequency, gain) in found:
        axis.semilogx(frequency, gain, color=COLOURS.get(corner), label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("out / in (dB)")
    axis.set_ylim(max(min(min(curve[2]) for _, curve in found), -30), None)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    return plotter.save(figure, "datasheet_closed.png")


def plot_loop(plotter, spec_folder, corners):
    found = []
    for corner, folder in corner_folders(spec_folder, "loop", corners, f"_vout_{MID_OUTPUT}"):
        path = folder / "loop.txt"
        if not path.exists():
            return plotter.skip("loop gain", f"{shown(path)} is missing")
        frequency, vectors = read_wrdata(path, names=["t"], scale_name="frequency")
        found.append((corner, frequency, vectors["t"], margins(frequency, vectors["t"])))
    figure, (gain_axis, phase_axis) = plotter.figure(2, 2.6)
    for corner, frequency, loop, result in found:
        colour = COLOURS.get(corner)
        gain_axis.semilogx(frequency, 20 * np.log10(np.abs(loop)), color=colour,
                           label=f"{corner}, PM {result.pm:.1f} deg at {result.fc / 1e6:.3g} MHz")
        phase_axis.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))), color=colour)
    gain_axis.axhline(0, color="black", linewidth=0.6)
    phase_axis.axhline(-180, color="black", linewidth=0.6)
    gain_axis.set_ylabel("|T| (dB)")
    phase_axis.set_ylabel("phase of T (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", alpha=0.3)
    gain_axis.legend(fontsize=7)
    return plotter.save(figure, "datasheet_loop.png")


def divider_devices(devices):
    return [name for name in devices if ".xdivider." in name]


def plot_noise(plotter, spec_folder, corners):
    found = []
    for corner, folder in corner_folders(spec_folder, "noise", corners, f"_vout_{MID_OUTPUT}"):
        path = folder / "noise.raw"
        if not path.exists():
            return plotter.skip("input noise", f"{shown(path)} is missing")
        data = read_noise(path)
        source = [name for name in data.devices if name == "rs"]
        if not source:
            raise DatasheetError(f"{path}: no source resistor rs among the noise sources")
        divider = divider_devices(data.devices)
        if not divider:
            raise DatasheetError(f"{path}: no divider device among the noise sources")
        gain = data.output / data.input
        amplifier = np.sqrt((data.output - data.devices["rs"]) / gain)
        share = np.sqrt(sum(data.devices[name] for name in divider) / gain)
        keep = (data.frequency >= 1e3) & (data.frequency <= 1e7 * 1.001)
        found.append((corner, data.frequency[keep], amplifier[keep], share[keep]))
    figure, (axis,) = plotter.figure()
    for corner, frequency, amplifier, share in found:
        colour = COLOURS.get(corner)
        axis.loglog(frequency, amplifier * 1e9, color=colour, label=f"{corner}, total")
        axis.loglog(frequency, share * 1e9, color=colour, linestyle="--",
                    label=f"{corner}, divider")
    axis.axvline(1e5, color="black", linewidth=0.6)
    axis.yaxis.set_major_formatter(plotter.ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(plotter.ticker.NullFormatter())
    axis.set_yticks([3, 5, 10, 20, 50])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    return plotter.save(figure, "datasheet_noise.png")


def plot_settle(plotter, spec_folder, corners):
    found = []
    for corner, folder in corner_folders(spec_folder, "settle", corners):
        if not (folder / "settle.txt").exists() or not (folder / "settle.par").exists():
            return plotter.skip("1 V step", f"settle.txt or settle.par is missing in {shown(folder)}")
        parameters = post_settle.read_parameters(folder / "settle.par")
        time_axis, vectors = read_wrdata(folder / "settle.txt", names=["v(out)"],
                                         scale_name="time")
        found.append((corner, parameters, time_axis, vectors["v(out)"]))
    figure, (step_axis, error_axis) = plotter.figure(2, 2.6)
    for corner, parameters, time_axis, out in found:
        colour = COLOURS.get(corner)
        rise, fall = parameters["rise_edge"], parameters["fall_edge"]
        window = parameters["window"]
        high = window_mean(time_axis, out, fall - window, fall)
        low = window_mean(time_axis, out, time_axis[-1] - window, time_axis[-1])
        for edge, final, style, label in ((rise, high, "-", f"{corner}, rising"),
                                          (fall, low, "--", f"{corner}, falling")):
            inside = (time_axis >= edge - 20e-9) & (time_axis <= edge + 400e-9)
            after = (time_axis[inside] - edge) * 1e9
            if style == "-":
                step_axis.plot(after, out[inside], color=colour, label=corner)
            else:
                step_axis.plot(after, out[inside], color=colour, linestyle=style)
            error = np.maximum(np.abs(out[inside] - final), 1e-6)
            error_axis.semilogy(after, error * 1e3, color=colour, linestyle=style, label=label)
    tolerance = found[0][1]["tolerance"]
    error_axis.axhline(tolerance * 1e3, color="black", linewidth=0.6)
    step_axis.set_ylabel("out (V)")
    error_axis.set_ylabel("|out - final| (mV)")
    error_axis.set_xlabel("time after the input edge (ns)")
    error_axis.set_ylim(1e-3, 2e3)
    for axis in (step_axis, error_axis):
        axis.grid(True, which="both", alpha=0.3)
    step_axis.legend(fontsize=7)
    return plotter.save(figure, "datasheet_settle.png")


def read_compare_curves(folder):
    """Ground-rejection curves of the comparison, one per CSV column that names rejection."""
    curves = []
    if not folder.is_dir():
        return curves
    for path in sorted(folder.glob("*.csv")):
        try:
            frequency, columns = read_curve(path)
        except (DatasheetError, ValueError):
            continue
        for name, values in columns.items():
            if "rej" in name or "ground" in path.stem:
                curves.append((f"{path.stem} {name}", path, frequency, values))
    return curves


def plot_ground(plotter, spec_folder, corners):
    product = []
    for corner, folder in corner_folders(spec_folder, "ground", corners):
        curve = find_curve(folder)
        if curve is not None:
            product.append((corner, curve))
    twins = read_compare_curves(ROOT / COMPARE)
    if not product and not twins:
        return plotter.skip("ground rejection",
                            "the ground run folders of the run hold no curve, and build/compare "
                            "holds no rejection CSV")
    figure, (axis,) = plotter.figure()
    for corner, (_, frequency, rejection) in product:
        axis.semilogx(frequency, rejection, color=COLOURS.get(corner), label=corner)
    # the comparison's own extracted and schematic curves repeat the solid ones, so only
    # the Miller twin is drawn from it
    twins = [twin for twin in twins if "miller" in twin[1].name]
    for label, _, frequency, rejection in twins:
        corner = next((name for name in corners if label.endswith("_" + name)), None)
        axis.semilogx(frequency, rejection, linestyle=":", color=COLOURS.get(corner),
                      label=f"Miller twin, {corner}" if corner else label)
    axis.axvline(1e6, color="black", linewidth=0.6)
    axis.set_xlabel("ripple frequency on vss (Hz)")
    axis.set_ylabel("rejection, input-referred (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    paths = sorted({path for _, path, _, _ in twins})
    return plotter.save(figure, "datasheet_ground.png"), bool(product), paths


def plot_startup(plotter, folder, corners):
    found = []
    for corner in corners:
        run = folder / corner
        if not (run / "startup.txt").exists():
            return plotter.skip("start-up", f"{shown(run / 'startup.txt')} is missing")
        time_axis, vectors = read_wrdata(run / "startup.txt", scale_name="time")
        names = list(vectors)
        current = next((name for name in names if name.lower().startswith("i(")
                        or "branch" in name.lower()), None)
        if "v(out)" not in vectors or current is None:
            raise DatasheetError(f"{run / 'startup.txt'}: expected v(out) and the supply current")
        found.append((corner, read_parameters(run / "startup.par", {"tramp", "tpd"}), time_axis,
                      vectors["v(out)"], vectors[current]))
    figure, (out_axis, current_axis) = plotter.figure(2, 2.6)
    for corner, parameters, time_axis, out, current in found:
        colour = COLOURS.get(corner)
        out_axis.plot(time_axis * 1e6, out, color=colour, label=corner)
        current_axis.semilogy(time_axis * 1e6, np.maximum(np.abs(current) * 1e6, 1e-5),
                              color=colour)
    parameters = found[0][1]
    for axis in (out_axis, current_axis):
        for instant in (parameters["tpd"], parameters["tpd"] + 8.5e-6):
            axis.axvline(instant * 1e6, color="black", linewidth=0.6, linestyle=":")
        axis.grid(True, alpha=0.3)
    out_axis.set_ylabel("out (V)")
    current_axis.set_ylabel("|supply current| (uA)")
    current_axis.set_ylim(1e-5, 1e5)
    current_axis.set_xlabel("time (us)")
    out_axis.legend(fontsize=7)
    return plotter.save(figure, "datasheet_startup.png")


def read_printed(path):
    figures = {}
    for line in path.read_text(encoding="utf-8", errors="replace").splitlines():
        match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


MODEL_PAIRS = [("bw_mhz", "bandwidth", "closed-loop bandwidth (MHz)"),
               ("pm_deg", "phase_margin", "phase margin (deg)"),
               ("settle_ns", "settling", "1 V settling (ns)")]


def plot_model(plotter, spec_folder, corners, rows):
    printed = {}
    for corner in corners:
        # a command bench logs to command.log, a deck to run.log
        for name in ("command.log", "run.log"):
            log = spec_folder / "model" / corner / name
            if log.exists():
                printed[corner] = read_printed(log)
                break
    if not printed:
        return plotter.skip("model against transistors",
                            f"the run has no folder {shown(spec_folder / 'model')}")
    by_name = {row.name: row for row in rows}
    panels = []
    for figure_name, row_name, label in MODEL_PAIRS:
        row = by_name.get(row_name)
        pairs = []
        for corner in corners:
            if corner not in printed or figure_name not in printed[corner] or row is None:
                continue
            transistor = [entry.value for entry in row.entries
                          if corner_of(entry.where) == corner
                          and ("vout" not in entry.where or f"vout={MID_OUTPUT}" in entry.where)]
            if transistor:
                pairs.append((corner, printed[corner][figure_name], transistor[0]))
        if pairs:
            panels.append((label, pairs))
    if not panels:
        return plotter.skip("model against transistors",
                            "the model bench printed none of bw_mhz, pm_deg, settle_ns")
    figure, axes = plotter.figure(len(panels), 2.0)
    for axis, (label, pairs) in zip(axes, panels):
        positions = np.arange(len(pairs))
        axis.bar(positions - 0.2, [pair[2] for pair in pairs], 0.4, label="transistors")
        axis.bar(positions + 0.2, [pair[1] for pair in pairs], 0.4, label="model")
        axis.set_xticks(positions, [pair[0] for pair in pairs])
        axis.set_ylabel(label, fontsize=8)
        axis.grid(True, axis="y", alpha=0.3)
    axes[0].legend(fontsize=7)
    return plotter.save(figure, "datasheet_model.png")


def layout_sizes(folder, config):
    """Width and height of each drawn block's top cell, None where its GDS is not built."""
    try:
        import gdstk
    except ImportError:
        gdstk = None
    sizes = {}
    for cell in config.get("cell", []):
        if not cell.get("layout"):
            continue
        path = folder / f"{cell['name']}.gds"
        sizes[cell["name"]] = None
        if gdstk is None or not path.exists():
            continue
        tops = gdstk.read_gds(str(path)).top_level()
        if len(tops) == 1:
            (x0, y0), (x1, y1) = tops[0].bounding_box()
            sizes[cell["name"]] = (x1 - x0, y1 - y0)
    return sizes


def read_pending(path):
    entries = []
    if not path.exists():
        return entries
    for line in path.read_text(encoding="utf-8").splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        entries.append((key, reason.strip()))
    return entries


# DOCUMENT

INTRODUCTION = """\
cesdriveamp is a non-inverting amplifier with a gain of 4 that drives the 10 pF sampling
capacitor of a 12-bit SAR converter. It is built from sg13_hv devices of IHP SG13G2. A folded
cascode with a PMOS input pair drives an NMOS common-source output stage with a PMOS
current-source load. Two 2.78 pF cap_cmim return from the output to cn, the source of the
first stage's output-side NMOS cascode. This cascode (indirect) compensation leaves the loop
without a right-half-plane zero, and no capacitor joins the output device's gate to its drain,
so ripple on vss does not reach the output through one. The gain is set by an rppd divider of
4.0 kohm and 1.333 kohm that returns to its own signal ground, sgnd.

The pd pin turns off the bias and opens the divider, so the amplifier draws no supply current
and loads neither its input nor the converter while it is powered down."""

DIAGRAM = r"""
 pd ---> pdctl ---> en, enb (to bias, core and the divider's switch)
                       |
                     bias ---> vbp, vbpc, vbn, vbnc (vbnc filtered to sgnd)
                                  |
               +--------+  out1  +--------+
 inp --------->| +      |------->| stage2 |----+---> out ---> 10 pF (SAR)
               | stage1 |<--cn---| Cc x2  |    |
          fb ->| -      |        +--------+    |
               +--------+                      |
          ^                                    |
          +---- divider (Rf 4.0 k, Rg 1.333 k, switch en) ---> sgnd
"""

PINS = [("vdd", "supply", "amplifier supply"),
        ("vss", "ground", "amplifier ground and substrate"),
        ("sgnd", "ground", "signal ground, the divider's return and the vbnc filter's reference. "
                           "Tie it to the quiet ground of the source and the sampling capacitor, "
                           "never to vss. The gain and the ground rejection are referred to it."),
        ("inp", "input", "non-inverting input"),
        ("out", "output", "drives the sampling capacitor"),
        ("pd", "input", "power-down, active high, CMOS levels at vdd"),
        ("chop", "input", "chopper state, CMOS levels at vdd. It must be driven, and held at "
                          "either level it gives the plain amplifier.")]

CHOPPED = """\
For DC-precise inputs the converter's sequencer toggles chop once per conversion, just after the
sampling switch opens, and adds each pair of codes taken in opposite states. The chop pin swaps
the input pair's gates, the pair-and-sink nodes against the NMOS cascodes, and the mirror's drains
against the PMOS cascodes, so the offset of the pair, the sinks and the mirror appears at out as
+4 Vos in one state and -4 Vos in the other, and the pair's sum cancels it. The toggle's step of
8 Vos settles like any small step long before the next acquisition. The output rate is half the
conversion rate in this mode. The cascodes and the output stage are not chopped, so their share
of the offset stays, and the mirror side's NMOS cascode works into a leveller that holds its drain
near out1 to keep that share small."""

CHOPPED_SLOW_NOTE = ("At ss_hot and ss_cold the chop bench reads state A before out has settled "
                     "from the supply ramp, so its figures there read low.")

CHOPPED_ROWS = [("chop_offset", "pair-averaged input offset, worst of 10 samples"),
                ("offset_systematic", "plain-mode input offset without mismatch"),
                ("chop_settle", "settling to 80 uV after a toggle, worst of 3 samples")]

CONDITIONS = [("supply, vdd to vss", "3.0", "3.3", "3.6", "V"),
              ("temperature", "-40", "27", "85", "C"),
              ("input, inp", "0.075", "", "0.625", "V"),
              ("output, out", "0.3", "", "2.5", "V"),
              ("load on out", "", "10", "", "pF"),
              ("source resistance", "", "50", "", "ohm")]


def before_chop(rows):
    """True when the run holds no chopped-mode figure, so it was made before the chop pin."""
    names = {name for name, _ in CHOPPED_ROWS}
    return not any(row.entries for row in rows if row.name in names)


def offset_note(rows, config):
    """How the offset sigma row was taken, and how the specification takes it."""
    row = next((row for row in rows if row.name == "offset"), None)
    if row is None:
        return ""
    source = figure_source(row.bench, config)
    text = (f"Offset is the sigma of 30 mismatch samples at each corner, untrimmed, with the "
            f"{source}.")
    if source not in ("schematic", "model"):
        text += (" The specification takes offset sigma from schematic mismatch, which gives a "
                 "larger sigma than the extracted blocks on the same samples.")
    return text


def chopped_table(rows, corners):
    """Worst entry of each chopped-mode row at each corner, by magnitude."""
    by_name = {row.name: row for row in rows}
    records = []
    for name, label in CHOPPED_ROWS:
        if name not in by_name:
            raise DatasheetError(f"the configuration has no row {name}")
        row = by_name[name]
        cells = []
        for corner in corners:
            values = [entry.value for entry in row.entries if corner_of(entry.where) == corner]
            cells.append(number(max(values, key=abs)) if values else "not run")
        records.append((f"{label} ({row.unit})", *cells))
    return table(("Figure", *corners), records)


def table(header, records, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for record in [header] + list(records):
        lines.append(f"   * - {record[0]}")
        lines += [f"     - {cell}" for cell in record[1:]]
    return lines


def wrap(text, indent=""):
    return textwrap.fill(text, width=96, initial_indent=indent, subsequent_indent=indent,
                         break_on_hyphens=False, break_long_words=False).splitlines() + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def image(name, caption):
    return [f".. figure:: {name}", "   :width: 90%", ""] + wrap(caption, "   ")


def write_document(path, parts):
    text = "\n".join(line.rstrip() for line in parts).rstrip() + "\n"
    path.write_text(text, encoding="utf-8")


def document(context):
    record, source = context["record"], context["source"]
    run_before_chop = before_chop(context["rows"])
    lines = [".. This file is generated by python/datasheet.py (make datasheet).",
             "   Edit the generator, not this file.", ""]
    lines += heading("cesdriveamp", "=")
    lines += INTRODUCTION.splitlines() + [""]

    lines += heading("Block diagram", "-")
    lines += ["::", ""] + ["   " + line for line in DIAGRAM.strip("\n").splitlines()] + [""]

    lines += heading("Pins", "-")
    lines += table(("Pin", "Direction", "Function"), PINS, (10, 12, 60)) + [""]

    lines += heading("Operating conditions", "-")
    lines += table(("Condition", "Min", "Typical", "Max", "Unit"), CONDITIONS) + [""]
    lines += ["The figures are taken at these corners of the PDK's models:", ""]
    corner_records = []
    for corner in context["config"]["corner"]:
        extremes = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap") if key in corner)
        corner_records.append((corner["name"], corner["process"], f"{corner['vdd']:.1f}",
                               f"{corner['temp']:g}", extremes or "typical"))
    lines += table(("Corner", "MOS", "vdd (V)", "Temperature (C)", "Resistors, capacitors"),
                   corner_records) + [""]

    lines += heading("Electrical characteristics", "-")
    if run_before_chop:
        lines += wrap("These figures, the curves and the characterisation grid come from the "
                      "circuit before the chop pin was added. The README's Results give the "
                      "shipped circuit's figures.")
    lines += wrap(f"Every figure in this table comes from the {run_label(record)}, whose verdict "
                  f"was {record.verdict}. Worst and best are taken over the corners, and over the "
                  "output levels or supply ramps where a row has them. Typical is tt at 3.3 V and "
                  "27 C, with out at 1.65 V and a 1 us ramp where the row has those. The status "
                  "is the sign-off's verdict on the row, and the source is set from the "
                  "configuration's layout keys.")
    if record.changed:
        lines += wrap("Note that these inputs of the run have changed since, so a figure may not "
                      "describe the files as they stand: "
                      + ", ".join(f"``{name}``" for name in record.changed) + ".")
    lines += characteristics_table(context["rows"], context["config"]) + [""]
    note = " ".join(part for part in (offset_note(context["rows"], context["config"]),
                                      "Supply current is given at tt only, as the specification "
                                      "asks.") if part)
    if any(row.bench in MODEL_BENCHES and not row.entries for row in context["rows"]):
        note += " The model rows stay empty until the run includes the benches named model and record."
    lines += wrap(note)
    lines += record_note(context["rows"], record)

    lines += heading("Chopped mode", "-")
    lines += CHOPPED.splitlines() + [""]
    if run_before_chop:
        lines += wrap(f"The {run_label(record)} holds no figure of this mode.")
    else:
        lines += wrap(f"The figures below come from the {run_label(record)}, with chop driven by "
                      "the benches chop, chop_settle and offset.")
        lines += chopped_table(context["rows"],
                               [corner["name"] for corner in context["config"]["corner"]])
        lines += [""] + wrap(CHOPPED_SLOW_NOTE)

    lines += heading("Typical performance curves", "-")
    lines += wrap(f"Unless a caption says otherwise, every curve comes from the run folders of "
                  f"the {run_label(record)} at out 1.65 V, and its source is the {source}.")
    for title, name, caption in context["figures"]:
        lines += heading(title, "~")
        if name is None:
            lines += wrap(f"Not shown, because {caption}")
        else:
            lines += image(name, caption)

    lines += heading("Characterisation grid", "-")
    lines += wrap("We ran the benches at the tt process, once against temperature at 3.3 V and "
                  "once against supply at 27 C, with out at 1.65 V for noise and phase margin. "
                  "The 27 C and 3.3 V columns are the same run. The runs are in "
                  f"``build/datasheet/grid`` and their source is the {source}. Each was made by "
                  "``signoff sim signoff/cesdriveamp.toml BENCHES --corner tt --at temp=...`` or "
                  "``--at vdd=...``. The supply current limit of the specification holds at "
                  "27 C and 3.3 V only.")
    if context["grid_error"]:
        lines += wrap(f"The grid did not complete: {context['grid_error']}")
    lines += grid_table(context["grid"], context["rows"]) + [""]

    lines += heading("Layout", "-")
    sizes = context["layout_sizes"]
    if not sizes:
        lines += wrap("No block has a layout key in the configuration, so no block is drawn.")
    else:
        records = []
        for name, size in sizes.items():
            if size is None:
                records.append((name, "not built", "", ""))
            else:
                records.append((name, f"{size[0]:.1f}", f"{size[1]:.1f}", f"{size[0] * size[1]:,.0f}"))
        lines += wrap("Each block is drawn from the PDK's PCells by its own script under layout/, "
                      "and its size is read from the top cell of build/gds/BLOCK.gds.")
        lines += table(("Block", "Width (um)", "Height (um)", "Area (um2)"), records) + [""]
        undrawn = [cell for cell in context["config"]["library"].get("cells", [])
                   if cell not in sizes]
        if undrawn:
            verb = "is" if len(undrawn) == 1 else "are"
            lines += wrap(f"{join_words(undrawn).capitalize()} {verb} not drawn yet.")
    lines += image("layout.png", "The drawn blocks, each from its own GDS.")

    lines += heading("Not met", "-")
    pending = context["pending"]
    if pending:
        lines += ["These items stand open in the sign-off's pending list:", ""]
        lines += [f"- ``{key}``: {reason}" for key, reason in pending] + [""]
    else:
        lines += ["The sign-off's pending list is empty.", ""]
    missed = [row for row in context["rows"] if row.status.startswith("missed")]
    if missed:
        lines += ["Rows that the run missed:", ""]
        for row in missed:
            worst, _, _ = summarise(row)
            lines.append(f"- {row.about}: {number(worst.value)} {row.unit} at "
                         f"{condition(worst.where)}, against {limit_text(row)}"
                         + (", a stretch row that gates nothing" if row.stretch else ""))
        lines.append("")
    if context["skipped"]:
        lines += wrap("These curves are left out for lack of input, as said under their "
                      "headings: " + ", ".join(what for what, _ in context["skipped"]) + ".")
    return lines


# MAIN

def make_figures(plotter, spec_folder, corners, rows, config, record, startup_folder):
    label = run_label(record)
    figures = []

    def add(title, result, caption):
        if result is None:
            figures.append((title, None, plotter.skipped[-1][1] + "."))
        else:
            figures.append((title, result, caption))

    add("Closed-loop response", plot_closed(plotter, spec_folder, corners),
        f"Closed-loop gain from the source to out with 10 pF at each corner. Run: {label}, "
        f"bench closed. Source: {figure_source('closed', config)}.")
    add("Loop gain", plot_loop(plotter, spec_folder, corners),
        f"Loop gain T of the gain-of-4 loop with 10 pF, by double injection at the inverting "
        f"input, out at 1.65 V. Run: {label}, bench loop. "
        f"Source: {figure_source('loop', config)}.")
    add("Input noise", plot_noise(plotter, spec_folder, corners),
        "Input-referred noise density without the 50 ohm source (solid) and the divider's "
        "share of it (dashed), out at 1.65 V. The specification's row is read at 100 kHz. "
        f"Run: {label}, bench noise. Source: {figure_source('noise', config)}.")
    add("Settling", plot_settle(plotter, spec_folder, corners),
        "The 1 V steps between 0.8 and 1.8 V (top) and the distance from the final value "
        "(bottom), with the 0.5 mV band. Time is counted from the start of the 2 ns input "
        f"edge. Run: {label}, bench settle. Source: {figure_source('settle', config)}.")

    ground = plot_ground(plotter, spec_folder, corners)
    if ground is None:
        add("Ground rejection", None, "")
    else:
        name, has_product, twin_paths = ground
        parts = ["Input-referred rejection of ripple on vss alone, with source, load and sgnd "
                 "on the quiet ground."]
        if has_product:
            parts.append(f"Solid: {label}, bench ground, source {figure_source('ground', config)}.")
        else:
            parts.append("The product's own curve is missing because ground.sp wrote none in "
                         "the run folders.")
        if twin_paths:
            shown = ", ".join(str(path.relative_to(ROOT)) for path in twin_paths)
            parts.append(f"Dotted: a Miller-compensated twin of the output stage, simulated "
                         f"from its netlist with the core's other devices from theirs ({shown}, "
                         "written by make compare, see doc/compare.rst).")
        else:
            parts.append("The Miller twin is missing because build/compare/ holds no CSV.")
        parts.append("The kit's extraction gives the input pair's N-well no capacitance to the "
                     "substrate, estimated at 0.5 pF, so that path is absent from these runs.")
        figures.append(("Ground rejection", name, " ".join(parts)))

    add("Start-up and power-down", plot_startup(plotter, startup_folder, ["tt", "ss_cold", "ff_cold"]),
        "Output and supply current after a 1 us supply ramp, through power-down, and after pd "
        "is released (dotted lines: pd rises and falls). From 2 us to 8 us after pd rises the "
        "testbench holds out at 2.5 V through a 1 ohm switch, and the current peak falls at "
        "its closing. Run: signoff sim of benches/startup.sp with its "
        "waveform written out, in build/datasheet/startup, at tt, ss_cold and ff_cold. "
        f"Source: {figure_source('startup', config)}.")
    add("Model against transistors", plot_model(plotter, spec_folder, corners, rows),
        f"Figures printed by the bench model against the transistors' rows of the same run at "
        f"each corner (phase margin at out 1.65 V). Run: {label}. Source: model, and the "
        f"{figure_source('closed', config)} for the transistors.")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write doc/datasheet.rst and its plots from the last signoff run.")
    parser.add_argument("values", nargs="?", help=f"values.csv to read (default {VALUES})")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--reuse", action="store_true",
                        help="read the grid and start-up runs already in build/datasheet")
    options = parser.parse_args(argv)
    started = time.monotonic()

    config_path = Path(options.config)
    config = load_config(config_path)
    values_path = Path(options.values) if options.values else ROOT / VALUES
    rows = build_rows(read_values(values_path), config)
    check_corners(rows, config)
    read_statuses(values_path.parent / "table.md", rows)
    record = describe_run(values_path)
    corners = [corner["name"] for corner in config["corner"]]

    # SIMULATIONS
    out = ROOT / OUT
    failures = []
    grid_error = ""
    try:
        grid = read_grid(run_grid(out / "grid", config_path, options.reuse))
    except (DatasheetError, OSError) as error:
        grid, grid_error = {}, str(error).splitlines()[0]
        failures.append(f"grid: {error}")
    try:
        startup_folder = run_startup(out, config_path, options.reuse)
    except (DatasheetError, OSError) as error:
        startup_folder = out / "startup" / "spec" / "startup_curve"
        failures.append(f"start-up run: {error}")

    # PLOTS AND PAGE
    plotter = Plotter(ROOT / DOC)
    figures = make_figures(plotter, values_path.parent, corners, rows, config, record,
                           startup_folder)
    context = dict(record=record, source=figure_source("closed", config), config=config,
                   rows=rows, figures=figures, grid=grid, grid_error=grid_error,
                   layout_sizes=layout_sizes(ROOT / GDS, config), pending=read_pending(ROOT / PENDING),
                   skipped=plotter.skipped)
    write_document(ROOT / DOC / "datasheet.rst", document(context))

    for name, size in plotter.made:
        print(f"wrote doc/{name} ({size} bytes)")
    print(f"wrote doc/datasheet.rst in {time.monotonic() - started:.0f} s")
    for failure in failures:
        print(f"datasheet: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DatasheetError, SpiceDataError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
