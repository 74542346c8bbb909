import csv
import dataclasses
import datetime
import io
import math
import pathlib
import re
import shutil
import sys
import time
import tomllib

import numpy as np

import simruns
from simruns import limit, list_table, number_or_none
from spicedata import SpiceDataError, read_wrdata

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/cesdriveamp.toml"
OUT = pathlib.Path("build/compare")
DOC = pathlib.Path("doc/compare.rst")

# FIGURES
BENCHES = ["ground", "loop", "settle"]
FIGURES = {"ground": "ground.rej_db", "loop": "loop.pm_deg", "settle": "settle.ts_ns"}
SWEEP = (1e4, 1e7)  # Hz, the ground bench's sweep
TABLE_FREQUENCIES = [1e4, 1e5, 1e6, 1e7]  # 1 MHz is the bench's own figure
CURVE_AGREEMENT = 0.01  # dB between the curve and rej_db at 1 MHz


@dataclasses.dataclass(frozen=True)
class Source:
    key: str
    label: str
    stage2: str = ""  # the stage 2 netlist that the run must have simulated


SOURCES = [
    Source("extracted", "extracted core"),
    Source("schematic", "schematic core", "spice/stage2.spice"),
    Source("miller", "schematic Miller twin", "spice/stage2_miller.spice"),
]

FIGURE_ITEM = re.compile(r"^\w+=\S+$")


@dataclasses.dataclass
class Run:
    source: Source
    corner: str
    bench: str
    values: dict = dataclasses.field(default_factory=dict)  # vout (None off the loop) to value
    missed: bool = False
    curve: tuple = None  # frequency, rejection in dB
    netlists: str = ""
    problem: str = ""

    @property
    def folder(self):
        return OUT / "runs" / self.source.key / self.corner / self.bench

    def fail(self, reason):
        self.problem = self.problem or reason


# CONFIGURATIONS

def binding_row(tables, figure):
    rows = [row for table in tables for row in table.get("spec", [])
            if row["figure"] == figure and not row.get("stretch")]
    if len(rows) != 1:
        raise ValueError(f"{len(rows)} binding rows judge {figure}, expected 1")
    return rows[0]


def without_core_layout(text):
    """The configuration without its [[cell]] entry for the core, all else as written."""
    chunks, current = [], []
    for line in text.splitlines(keepends=True):
        if re.match(r"^\s*\[", line) and current:
            chunks.append("".join(current))
            current = []
        current.append(line)
    chunks.append("".join(current))

    kept = []
    for chunk in chunks:
        if chunk.lstrip().startswith("[[cell]]"):
            entry = tomllib.loads(chunk)["cell"][0]
            if entry.get("name") == "core":
                # the comment lines above the entry go with it
                if kept:
                    lines = kept[-1].splitlines(keepends=True)
                    while lines and lines[-1].lstrip().startswith("#"):
                        lines.pop()
                    kept[-1] = "".join(lines)
                continue
        kept.append(chunk)
    result = "".join(kept)

    # A table split in the wrong place would change more than the core's entry.
    expected = tomllib.loads(text)
    cells = [cell for cell in expected.get("cell", []) if cell.get("name") != "core"]
    if len(cells) == len(expected.get("cell", [])):
        raise ValueError(f"{CONFIG} has no [[cell]] entry for the core")
    expected.pop("cell", None)
    if cells:
        expected["cell"] = cells
    if tomllib.loads(result) != expected:
        raise ValueError(f"{CONFIG}: removing the core's [[cell]] entry changed other tables")
    return result


def miller_core(text):
    """spice/core.spice with stage2_miller.spice included in place of stage2.spice."""
    back = "../" * len((OUT / "miller").parts)
    lines, swapped = [], 0
    for line in text.splitlines():
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if match and "/" not in match.group(1):
            name = match.group(1)
            if name == "stage2.spice":
                name, swapped = "stage2_miller.spice", swapped + 1
            line = f".include {back}spice/{name}"
        lines.append(line)
    if swapped != 1:
        raise ValueError(f"spice/core.spice includes stage2.spice {swapped} times, expected once")
    return "\n".join(lines) + "\n"


def write_configurations():
    text = (ROOT / CONFIG).read_text()
    schematic = without_core_layout(text)
    miller = schematic.rstrip("\n") + (
        "\n\n# The Miller twin in place of stage 2, from its netlist\n"
        f'[[cell]]\nname = "core"\nschematic = "{(OUT / "miller" / "core.spice").as_posix()}"\n')
    (ROOT / OUT / "miller").mkdir(parents=True, exist_ok=True)
    (ROOT / OUT / "miller" / "core.spice").write_text(
        miller_core((ROOT / "spice" / "core.spice").read_text()))
    configs = {}
    for source, body in zip(SOURCES, (text, schematic, miller)):
        path = OUT / f"{source.key}.toml"
        (ROOT / path).write_text(body)
        configs[source.key] = path.as_posix()
    return configs


# RESULT PARSERS

def figures_only(text):
    if all(FIGURE_ITEM.match(item) for item in text.split(", ")):
        return ""
    return f"bench says: {text}"


def read_stdout(run, stdout, stderr=""):
    verdicts, netlists = simruns.read_stdout(run, run.bench, stdout, stderr, figures_only)
    run.netlists = netlists or run.netlists
    return verdicts


def read_values(run, row, verdicts, values_csv, returncode, vouts):
    """The row's figures at the run's corner, one per output level on the loop bench."""
    status, text = verdicts.get(row["name"], ("absent", "the tool printed no verdict"))
    if not status.startswith(("met", "missed")):
        run.fail(f"{row['name']} {status}: {text}")
        return
    run.missed = status.startswith("missed")
    if returncode != 0 and not run.missed:
        run.fail(f"signoff exit {returncode} with {row['name']} met")

    for line in csv.DictReader(io.StringIO(values_csv)):
        if line.get("row") != row["name"]:
            continue
        where = (line.get("where") or "").split()
        value = number_or_none(line.get("value"))
        if value is None or not where or where[0] != run.corner:
            run.fail(f"unreadable line in values.csv: {line}")
            continue
        vout = None
        if where[1:]:
            name, _, level = where[1].partition("=")
            vout = number_or_none(level) if name == "vout" and len(where) == 2 else None
            if vout is None:
                run.fail(f"unreadable condition in values.csv: {line}")
                continue
        if vout in run.values:
            run.fail(f"{row['name']} given twice at {' '.join(where)}")
        run.values[vout] = value

    wanted = set(vouts) if run.bench == "loop" else {None}
    if set(run.values) != wanted:
        found = ", ".join(sorted(str(key) for key in run.values)) or "none"
        run.fail(f"{row['name']}: values.csv has the conditions {found}")


def read_curve(run, path):
    """The ground bench's rejection curve, which must agree with rej_db at 1 MHz."""
    frequency, vectors = read_wrdata(path, names=["rejection"], scale_name="frequency")
    rejection = vectors["rejection"]
    if rejection.dtype.kind == "c":
        raise SpiceDataError(f"{path}: rejection is complex, expected dB")
    if frequency[0] > SWEEP[0] * 1.001 or frequency[-1] < SWEEP[1] * 0.999:
        raise SpiceDataError(f"{path}: sweep runs from {frequency[0]:.4g} to "
                             f"{frequency[-1]:.4g} Hz, not {SWEEP[0]:g} to {SWEEP[1]:g} Hz")
    at_1meg = interpolate(frequency, rejection, 1e6)
    if None in run.values and abs(at_1meg - run.values[None]) > CURVE_AGREEMENT:
        raise SpiceDataError(f"{path}: {at_1meg:.4f} dB at 1 MHz, the bench printed "
                             f"{run.values[None]:.4f} dB")
    run.curve = (frequency, rejection)


def interpolate(frequency, values, at):
    return float(np.interp(math.log10(at), np.log10(frequency), values))


def stage2_lines(text):
    """Device lines of the stage2 subcircuit, without comments and spacing."""
    lines, inside = [], False
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.lower().split()
        if words[:2] == [".subckt", "stage2"]:
            if inside or lines:
                raise ValueError("stage2 is defined twice")
            inside = True
        elif inside and words[0] == ".ends":
            inside = False
        elif inside:
            lines.append(" ".join(words))
    return lines


def check_netlist(run, folder):
    """The run simulated the core it stands for: extracted, or with the expected stage 2."""
    blocks = simruns.schematic_blocks(run.netlists)
    if blocks is None:
        run.fail(f"the tool named no netlists ({run.netlists or 'no line'})")
    elif (not run.source.stage2) == ("core" in blocks):
        kind = "the schematic" if "core" in blocks else "the extraction"
        run.fail(f"{run.source.label} ran {kind} of the core")

    cells = sorted(folder.glob("spec/*/*/cells.spice"))
    if not cells:
        run.fail("no cells.spice in the run folder")
    expected = stage2_lines((ROOT / run.source.stage2).read_text()) if run.source.stage2 else []
    for path in cells:
        found = stage2_lines(path.read_text(errors="replace"))
        if found != expected:
            run.fail(f"{path.relative_to(ROOT)} does not hold "
                     f"{run.source.stage2 or 'the extracted core alone'}")


# RUNS

def simulate(run, config, rows, vouts):
    folder = ROOT / run.folder
    at = ("vout=" + ",".join(f"{vout:g}" for vout in vouts)) if run.bench == "loop" else ""
    result = simruns.signoff_sim(ROOT, config, run.bench, run.corner, run.folder, at)

    verdicts = read_stdout(run, result.stdout, result.stderr)
    simruns.check_logs(run, ROOT, run.folder)
    values = folder / "spec" / "values.csv"
    read_values(run, rows[run.bench], verdicts, values.read_text() if values.exists() else "",
                result.returncode, vouts)
    check_netlist(run, folder)
    if run.bench == "ground":
        read_curve(run, folder / "spec" / "ground" / run.corner / "ground.txt")


# CSV FOR THE DATASHEET

def write_csv(runs, corners, vouts):
    by_key = {(run.source.key, run.corner, run.bench): run for run in runs}
    written = []
    for source in SOURCES:
        curves = [by_key[(source.key, corner, "ground")].curve for corner in corners]
        frequency = curves[0][0]
        if any(len(curve[0]) != len(frequency) or not np.allclose(curve[0], frequency)
               for curve in curves):
            raise ValueError(f"the {source.label}'s ground sweeps differ between corners")
        path = OUT / f"ground_{source.key}.csv"
        with open(ROOT / path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["frequency_hz"] + [f"rejection_db_{corner}" for corner in corners])
            for index, point in enumerate(frequency):
                writer.writerow([f"{point:.6g}"] + [f"{curve[1][index]:.4f}" for curve in curves])
        written.append(path)

    path = OUT / "phase_margin.csv"
    with open(ROOT / path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["source", "corner", "vout_v", "pm_deg"])
        for source in SOURCES:
            for corner in corners:
                run = by_key[(source.key, corner, "loop")]
                for vout in vouts:
                    writer.writerow([source.key, corner, f"{vout:g}", f"{run.values[vout]:.4g}"])
    return written + [path]


# DOCUMENT

def meets(row, value):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def cell(run, value, row=None, digits=1):
    if run is None:
        return "**not run**"
    if run.problem or value is None:
        return "**failed**"
    text = f"{value:.{digits}f}"
    return f"**{text} miss**" if row is not None and not meets(row, value) else text


def figure(run, key):
    return None if run is None or run.problem else run.values.get(key)


def curve_point(run, frequency):
    if frequency == 1e6:
        return figure(run, None)
    if run is None or run.problem or run.curve is None:
        return None
    return interpolate(*run.curve, frequency)


def frequency_label(frequency):
    return f"{frequency / 1e6:g} MHz" if frequency >= 1e6 else f"{frequency / 1e3:g} kHz"


def spread(pairs):
    """Range of the differences a - b over the pairs where both are known, or None."""
    differences = [a - b for a, b in pairs if a is not None and b is not None]
    return (min(differences), max(differences)) if differences else None


def difference_text(low, high, unit, more, less):
    """'3.1 to 4.2 dB more', '1.0 dB less' or 'between -0.5 and 0.7 dB more' as the signs fall."""
    if low >= 0 or high <= 0:
        word = more if high > 0 else less
        low, high = sorted((abs(low), abs(high)))
        amount = f"{low:.1f} {unit}" if f"{low:.1f}" == f"{high:.1f}" else \
            f"{low:.1f} to {high:.1f} {unit}"
        return f"{amount} {word}"
    return f"between {low:.1f} and {high:.1f} {unit} {more}"


def summary(by_key, corners, vouts):
    """Sentences on the schematic core against the Miller twin, from the figures."""
    def pairs(bench, keys, point=figure):
        return [(point(by_key.get(("schematic", corner, bench)), key),
                 point(by_key.get(("miller", corner, bench)), key))
                for corner in corners for key in keys]

    text = []
    rejection = spread(pairs("ground", [1e6], curve_point))
    if rejection:
        text.append("Over the corners, the schematic core rejects a 1 MHz ripple on vss by "
                    f"{difference_text(*rejection, 'dB', 'more', 'less')} than the Miller twin.")
    low = spread(pairs("ground", [1e4], curve_point))
    high = spread(pairs("ground", [1e7], curve_point))
    if low and high:
        text.append(f"At 10 kHz it rejects {difference_text(*low, 'dB', 'more', 'less')}, "
                    f"and at 10 MHz {difference_text(*high, 'dB', 'more', 'less')}.")
    margin = spread(pairs("loop", vouts))
    if margin:
        text.append("Its phase margin is "
                    f"{difference_text(*margin, 'deg', 'higher', 'lower')} than the twin's at "
                    "the same corner and output level.")
    settling = spread(pairs("settle", [None]))
    if settling:
        text.append(f"It settles {difference_text(*settling, 'ns', 'later', 'sooner')}.")
    return " ".join(text)


def write_doc(corners, vouts, rows, runs, started, seconds, jobs, state):
    by_key = {(run.source.key, run.corner, run.bench): run for run in runs}
    expected = [(source.key, corner, bench) for source in SOURCES for corner in corners
                for bench in BENCHES]
    absent = [key for key in expected if key not in by_key]
    failed = [run for run in runs if run.problem]
    labels = [source.label for source in SOURCES]
    named = []
    for source in SOURCES:
        lines = sorted({run.netlists for run in runs if run.source == source and run.netlists})
        quoted = " or ".join(f"``{line}``" for line in lines) or "nothing"
        named.append(f"{quoted} for the {source.label}")

    text = [
        "Cascode and Miller compensation",
        "===============================",
        "",
        "This file is generated by python/compare.py (``make compare``) and is not edited by "
        "hand.",
        "",
        "The output stage of cesdriveamp returns its two 2.5 pF compensation capacitors from "
        "out to cn, the source of stage 1's output-side NMOS cascode (cascode, or indirect, "
        "compensation). We compare it here with a Miller-compensated twin of stage 2 "
        "(spice/stage2_miller.spice). The twin has the same devices and the same 5 pF, "
        "returned from out to out1 through an rppd nulling resistor that puts the zero on the "
        "output pole (its sizing is given in the netlist). It is kept for this comparison "
        "only and is never part of the product.",
        "",
        "Every figure comes from one of three netlists of the core:",
        "",
        "- extracted core: the product's core extracted from its layout (capacitance only), "
        "as in the sign-off runs,",
        "- schematic core: the product's core from its netlists,",
        "- schematic Miller twin: the same netlists with the twin in place of stage 2.",
        "",
        "The blocks around the core run as in the sign-off configuration. The schematic core "
        "against the Miller twin is the like-for-like comparison, and the extracted core "
        "shows what the layout adds.",
        "",
        "Runs",
        "----",
        "",
        simruns.made(started, seconds, jobs, state),
        "",
        "Each run is one ``signoff sim CONFIG BENCH --corner CORNER -j 1`` with its own "
        "folder under build/compare/runs/. The configurations are written to build/compare/ "
        "at every run: the sign-off configuration as it stands, the same without the core's "
        "layout, and the latter with a core that includes the twin. The product's files are "
        "not touched. The tool sets each corner's models, supply and temperature, and it "
        "printed " + ", ".join(named) + ". A block that it does not name is extracted.",
        "",
        "The curves and the phase margins are also written to build/compare/ as CSV "
        "(ground_extracted.csv, ground_schematic.csv, ground_miller.csv and phase_margin.csv).",
        "",
    ]
    if not failed and not absent:
        text += [summary(by_key, corners, vouts), ""]

    # GROUND REJECTION
    ground = rows["ground"]
    text += [
        "Ground rejection",
        "----------------",
        "",
        "The figure is the rejection of a ripple on vss alone, input-referred, in dB. The "
        "ground bench sweeps it from 10 kHz to 10 MHz. The 1 MHz figure is the bench's "
        f"rej_db, which the sign-off row judges ({limit(ground)}), and the others are read "
        "from the curve.",
        "",
    ]
    body = []
    for corner in corners:
        for frequency in TABLE_FREQUENCIES:
            judged = ground if frequency == 1e6 else None
            body.append([corner, frequency_label(frequency)] + [
                cell(by_key.get((source.key, corner, "ground")),
                     curve_point(by_key.get((source.key, corner, "ground")), frequency), judged)
                for source in SOURCES])
    text += list_table(["Corner", "Frequency"] + labels, body)
    text += [
        "Neither the kit's extraction nor the MOS models give the input pair's N-well, which "
        "sits on tail, any capacitance to vss, so none of the three netlists has it. The well "
        "is roughly 0.5 pF at typical junction figures (an estimate, not a kit value).",
        "",
    ]

    # PHASE MARGIN
    loop = rows["loop"]
    text += [
        "Phase margin",
        "------------",
        "",
        f"Phase margin of the gain-of-4 loop with 10 pF, in degrees ({limit(loop)}).",
        "",
    ]
    body = [[corner, f"{vout:g}"] + [
        cell(by_key.get((source.key, corner, "loop")),
             figure(by_key.get((source.key, corner, "loop")), vout), loop)
        for source in SOURCES] for corner in corners for vout in vouts]
    text += list_table(["Corner", "vout (V)"] + labels, body)

    # SETTLING
    settle = rows["settle"]
    text += [
        "Settling",
        "--------",
        "",
        "Settling of the 1 V output steps between 0.8 and 1.8 V to 0.5 mV, the slower of the "
        f"two directions, in ns ({limit(settle)}).",
        "",
    ]
    body = [[corner] + [
        cell(by_key.get((source.key, corner, "settle")),
             figure(by_key.get((source.key, corner, "settle")), None), settle, digits=0)
        for source in SOURCES] for corner in corners]
    text += list_table(["Corner"] + labels, body)

    if failed or absent:
        text += ["Failed runs", "-----------", ""]
        for run in failed:
            text.append(f"- {run.corner}: the {run.bench} run of the {run.source.label} failed "
                        f"({run.problem}). Its logs are in {run.folder.as_posix()}.")
        for source, corner, bench in absent:
            text.append(f"- {corner}: the {bench} run of the {source} was not made.")
        text.append("")
    return "\n".join(text)


# MAIN

def main(argv=None):
    options = simruns.options(
        "Run the ground, loop and settle benches on the extracted core, the schematic core "
        f"and the schematic Miller twin at every corner, and write {DOC} and the CSV files "
        f"under {OUT}.", argv)

    tables = simruns.load(ROOT, CONFIG)
    corners = [corner["name"] for table in tables for corner in table.get("corner", [])]
    if not corners:
        raise SystemExit(f"{CONFIG} names no corners")
    rows = {bench: binding_row(tables, FIGURES[bench]) for bench in BENCHES}
    vouts = [float(vout) for vout in rows["loop"].get("at", {}).get("vout", [])]
    if not vouts:
        raise SystemExit(f"the {rows['loop']['name']} row sweeps no vout")

    shutil.rmtree(ROOT / OUT, ignore_errors=True)
    (ROOT / OUT).mkdir(parents=True)
    configs = write_configurations()
    state = simruns.source_state(ROOT)
    runs = [Run(source, corner, bench) for source in SOURCES for corner in corners
            for bench in BENCHES]
    started = datetime.datetime.now()
    clock = time.monotonic()

    simruns.run_all(runs, options.jobs,
                    lambda run: simulate(run, configs[run.source.key], rows, vouts),
                    lambda run: f"{run.source.key} {run.corner} {run.bench}: "
                    + (f"FAILED ({run.problem})" if run.problem else "done"))

    seconds = time.monotonic() - clock
    failed = [run for run in runs if run.problem]
    (ROOT / DOC).write_text(write_doc(corners, vouts, rows, runs, started, seconds,
                                      options.jobs, state))
    if failed:
        print(f"{len(failed)} of {len(runs)} runs failed in {seconds / 60:.1f} min. Wrote {DOC}, "
              "and no CSV.")
        return 1
    written = write_csv(runs, corners, vouts)
    print(f"{len(runs)} runs in {seconds / 60:.1f} min. Wrote {DOC} and "
          f"{', '.join(path.as_posix() for path in written)}.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
