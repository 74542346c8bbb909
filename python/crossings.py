import csv
import dataclasses
import datetime
import io
import pathlib
import re
import shutil
import sys
import time

import gmid
import simruns
from simruns import ABORTED, limit, list_table, number_or_none

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
OUT = pathlib.Path("build/crossings")
DOC = pathlib.Path("doc/crossings.rst")
WHOLE = ["function", "op", "loop", "startup"]

# BLOCK FIGURES
# printed names, heading, and how repeated values reduce (None: printed once)
BLOCKS = {
    "bias": [
        (["wake_us"], "Iref wake (us)", max),
        (["iref_ua"], "Iref (uA)", None),
        (["block_ua"], "block current (uA)", None),
        (["source_headroom"], "source headroom (V)", None),
        (["mirror_headroom"], "mirror headroom (V)", None),
        (["down_ua"], "power-down current (uA)", None),
    ],
    "divider": [
        (["ratio_error_pct"], "ratio error (%)", max),
        (["ron_ohm"], "switch Ron (ohm)", max),
        (["thermal_nv"], "thermal noise (nV/rtHz)", max),
        (["leakage_na"], "off leakage (nA)", None),
    ],
    "pdctl": [
        (["threshold_rise_v"], "rising threshold (V)", None),
        (["threshold_fall_v"], "falling threshold (V)", None),
        (["hysteresis_v"], "hysteresis (V)", None),
        (["en_rise_ns", "en_fall_ns", "enb_rise_ns", "enb_fall_ns"], "slowest edge (ns)", max),
        (["powerdown_ua", "running_ua"], "static current (uA)", max),
    ],
}

PRINTED = re.compile(r"^(\w+) = (.*)$")
MISS_LINE = re.compile(r"^MISS: (.*)$")


def netlist_note(runs):
    """Say where each block came from: signoff names only the blocks it ran from schematics."""
    named = [simruns.schematic_blocks(run.source) for run in runs if run.bench in WHOLE]
    named = [blocks for blocks in named if blocks is not None]
    if not named:
        return "No whole-circuit run named its netlists."
    if all(not blocks for blocks in named):
        return ("In the whole-circuit runs every block is therefore extracted from its layout "
                "(capacitance only).")
    if all("core" in blocks for blocks in named):
        return "Every figure here therefore comes from the schematics, and none from a layout."
    if not any("core" in blocks for blocks in named):
        return ("In the whole-circuit runs the core is therefore extracted from its layout "
                "(capacitance only), and the blocks named run from their schematics.")
    return "Some whole-circuit runs used the core's schematic and some its extraction."


@dataclasses.dataclass
class Run:
    corner: str
    bench: str
    at: str = ""
    values: dict = dataclasses.field(default_factory=dict)
    missed: list = dataclasses.field(default_factory=list)
    problem: str = ""
    source: str = ""
    least: str = ""

    @property
    def folder(self):
        name = self.bench + (f"_{self.at.replace('=', '_')}" if self.at else "")
        return OUT / self.corner / name

    @property
    def deck(self):
        return f"block_{self.bench}" if self.bench in BLOCKS else self.bench

    def fail(self, reason):
        self.problem = self.problem or reason


# CONFIGURATION

def whole_rows(tables):
    """Binding rows of the whole-circuit benches that hold at every corner."""
    rows = [row for table in tables for row in table.get("spec", [])
            if row["figure"].split(".")[0] in WHOLE
            and not (row.get("stretch") or "corners" in row or "samples" in row)]
    return sorted(rows, key=lambda row: WHOLE.index(row["figure"].split(".")[0]))


def sweeps(rows):
    """Each bench's `at` values as --at arguments."""
    found = {bench: [""] for bench in WHOLE}
    for row in rows:
        bench = row["figure"].split(".")[0]
        for name, values in row.get("at", {}).items():
            values = values if isinstance(values, list) else [values]
            sweep = [f"{name}={value}" for value in values]
            if found[bench] not in ([""], sweep):
                raise ValueError(f"rows on {bench} sweep different values")
            found[bench] = sweep
    return found


# RESULT PARSERS

def converged(text):
    return f"did not converge: {text}" if ABORTED.search(text) else ""


def read_stdout(run, stdout, stderr=""):
    verdicts, netlists = simruns.read_stdout(run, run.deck, stdout, stderr, converged)
    run.source = netlists or run.source
    return verdicts


def read_whole(run, rows, stdout, stderr, values_csv, returncode):
    """Figures and misses of a whole-circuit run from the tool's output and values.csv."""
    verdicts = read_stdout(run, stdout, stderr)
    if returncode != 0 and all(status.startswith("met") for status, _ in verdicts.values()):
        run.fail(f"signoff exit {returncode} with no row missed")
    figures = {}
    for line in csv.DictReader(io.StringIO(values_csv)):
        value = number_or_none(line.get("value"))
        if value is None:
            run.fail(f"unparsed line in values.csv: {line}")
            continue
        if (line["where"] or "").split(" ")[0] == run.corner:
            figures.setdefault(line["row"], []).append(value)

    for row in rows:
        if row["figure"].split(".")[0] != run.bench:
            continue
        name = row["name"]
        status, text = verdicts.get(name, ("absent", "the tool printed no verdict"))
        if not status.startswith(("met", "missed")):
            run.fail(f"{name} {status}: {text}")
        elif len(figures.get(name, [])) != 1:
            run.fail(f"{name}: {len(figures.get(name, []))} values in values.csv, expected 1")
        else:
            run.values[name] = figures[name]
            if status.startswith("missed"):
                run.missed.append(name)


def read_block(run, stdout, stderr, log, returncode):
    """Figures and MISS lines of a block testbench from its ngspice log."""
    read_stdout(run, stdout, stderr)
    aborted = ABORTED.search(log)
    if aborted:
        run.fail(f"did not converge: {aborted.group(0)}")
    failures = None
    wanted = {name for names, _, _ in BLOCKS[run.bench] for name in names}
    for line in log.splitlines():
        miss, printed = MISS_LINE.match(line), PRINTED.match(line)
        if miss:
            run.missed.append(miss.group(1).strip())
        elif printed and printed.group(1) == "failures":
            if not printed.group(2).strip().isdigit():
                run.fail(f"unparsed line: {line.strip()}")
            else:
                failures = int(printed.group(2))
        elif printed and printed.group(1) in wanted:
            value = number_or_none(printed.group(2))
            if value is None:
                run.fail(f"unparsed line: {line.strip()}")
            else:
                run.values.setdefault(printed.group(1), []).append(value)

    # The testbenches quit 1 on a miss of their own, so only a missing count or one that
    # disagrees with the MISS lines or the exit code is a failure.
    if failures is None:
        run.fail(f"no failure count in the log (exit {returncode})")
    elif failures != len(run.missed) or (returncode == 0) != (failures == 0):
        run.fail(f"{failures} failures, {len(run.missed)} MISS lines and exit {returncode} "
                 "disagree")
    for names, _, reduce in BLOCKS[run.bench]:
        values = [value for name in names for value in run.values.get(name, [])]
        if len(values) < len(names):
            run.fail(f"no figure for {' or '.join(names)}")
        elif len(values) > len(names) and reduce is None:
            run.fail(f"{names[0]} printed {len(values)} times")


def least_margin(post_log):
    """Device and output level of the least Vds - Vdsat in the op bench's comment lines."""
    level, least = None, None
    for line in post_log.splitlines():
        out = re.match(r"^\* out (\S+) V$", line)
        device = re.match(r"^\* (\w+)\s+vds .* margin\s+(\S+) mV$", line)
        if out:
            level = float(out.group(1))
        elif device and level is not None:
            margin = float(device.group(2))
            if least is None or margin < least[0]:
                least = (margin, device.group(1), level)
    return f"{least[1]} at out {least[2]:.2f} V" if least else ""


# RUNS

def simulate(run, rows):
    folder = ROOT / run.folder
    # The block testbenches probe devices inside their block, which extraction renumbers, so
    # they run on the schematics.
    result = simruns.signoff_sim(ROOT, CONFIG, run.deck, run.corner, run.folder, run.at,
                                 schematic=run.bench in BLOCKS)

    if run.bench in BLOCKS:
        logs = list(folder.glob(f"spec/{run.deck}/*/run.log"))
        log = logs[0].read_text(errors="replace") if len(logs) == 1 else ""
        read_block(run, result.stdout, result.stderr, log, result.returncode)
        return

    simruns.check_logs(run, ROOT, run.folder, simruns.RAN_AWAY)
    values = folder / "spec" / "values.csv"
    read_whole(run, rows, result.stdout, result.stderr,
               values.read_text() if values.exists() else "", result.returncode)
    posts = list(folder.glob("spec/op/*/post.log"))
    if run.bench == "op" and len(posts) == 1:
        run.least = least_margin(posts[0].read_text())


def build_tables(corners, jobs):
    """gm/ID tables of the crossings, ahead of the op runs that read them."""
    wanted = sorted({(corner["process"], float(corner["temp"])) for corner in corners})
    missing = [(process, temp) for process, temp in wanted
               if not all((gmid.TABLES / gmid.table_name(kind, process, temp)).exists()
                          for kind in ("nmos", "pmos"))]
    if missing:
        gmid.build(gmid.TABLES, missing, jobs)


def source_state():
    return simruns.source_state(ROOT, skip=(CONFIG, "python/crossings.py"))


# TABLE

def number(value):
    if float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.3g}"


def whole_cell(runs, row):
    cells = []
    for run in runs:
        if run is None:
            cells.append("**not run**")
        elif row["name"] not in run.values:
            cells.append("**failed**")
        else:
            text = number(run.values[row["name"]][0])
            cells.append(f"**{text} miss**" if row["name"] in run.missed else text)
    return cells[0] if len(set(cells)) == 1 else " / ".join(cells)


def block_cell(run, names, reduce):
    if run is None:
        return "**not run**"
    values = [value for name in names for value in run.values.get(name, [])]
    if not values:
        return "**failed**"
    return number(reduce(values) if reduce else values[0])


def write_table(signed, corners, rows, sweep, runs, started, seconds, jobs, state):
    by_key = {(run.corner, run.bench, run.at): run for run in runs}
    benches = sorted({row["figure"].split(".")[0] for row in rows}, key=WHOLE.index)
    expected = [(corner["name"], block, "") for corner in corners for block in BLOCKS]
    expected += [(corner["name"], bench, at) for corner in corners for bench in benches
                 for at in sweep[bench]]
    absent = [key for key in expected if key not in by_key]
    failed = [run for run in runs if run.problem]
    whole_misses = [(run, name) for run in runs if run.bench in WHOLE for name in run.missed]
    block_misses = [run for run in runs if run.bench in BLOCKS and run.missed]
    sources = sorted({run.source for run in runs if run.source})
    passives = {corner["name"]: f"{corner.get('res', 'typ')}, {corner.get('cap', 'typ')}"
                for corner in corners}

    text = [
        "Crossing corners",
        "================",
        "",
        "This file is generated by python/crossings.py (``make crossings``) and is not edited "
        "by hand.",
        "",
        f"cesdriveamp is signed off at {len(signed)} corners ({', '.join(signed)}). The "
        "specification's supply and temperature ranges also allow the crossings below, where "
        "the process, the supply, the temperature and the passives meet in ways that no "
        "sign-off corner covers. We run each block testbench and the whole circuit's function, "
        "op, loop and startup benches once at every crossing. The runs gate nothing and are "
        "not part of CI.",
        "",
    ]
    text += list_table(
        ["Corner", "MOS", "vdd (V)", "Temp (C)", "res, cap"],
        [[corner["name"], corner["process"], number(corner["vdd"]), number(corner["temp"]),
          passives[corner["name"]]] for corner in corners])

    text += [
        "Runs",
        "----",
        "",
        simruns.made(started, seconds, jobs, state),
        "",
        "Every run is one ``signoff sim benches/crossings.toml BENCH --corner CORNER -j 1`` "
        "with its own folder under build/crossings/, and the tool sets the corner's models, "
        "supply and temperature. The loop bench runs once for each of "
        + ", ".join(sweep["loop"]) + " and the startup bench once for each of "
        + ", ".join(sweep["startup"]) + " (``--at``).",
        "",
        "The tool names the netlists of each run: " + ("; ".join(sources) or "none recorded")
        + ". " + netlist_note(runs),
        "",
        f"Of {len(runs)} runs, {len(runs) - len(failed)} gave their figures and {len(failed)} "
        f"failed" + (f", and {len(absent)} were not made" if absent else "") + ". The whole "
        f"circuit misses {len(whole_misses)} figures and the block testbenches print "
        f"{sum(len(run.missed) for run in block_misses)} misses.",
        "",
        "Whole circuit",
        "-------------",
        "",
        "The limits are the sign-off rows', and the tool judges each figure. Where a bench "
        "runs at several conditions, the cell gives them in the order above, separated by "
        "slashes, or once where they agree. A missed figure is in bold, and a run that gave "
        "no figure reads **failed**. The reasons follow the tables.",
        "",
    ]
    body = []
    for corner in corners:
        cells = [corner["name"]]
        for row in rows:
            bench = row["figure"].split(".")[0]
            cells.append(whole_cell([by_key.get((corner["name"], bench, at))
                                     for at in sweep[bench]], row))
        op = by_key.get((corner["name"], "op", ""))
        cells.append(op.least if op else "")
        body.append(cells)
    text += list_table(["Corner"] + [f"{row['name']} ({limit(row)})" for row in rows]
                       + ["least headroom"], body)

    text += [
        "Blocks",
        "------",
        "",
        "The limits are the testbenches' own, which print a MISS line for each. Where a "
        "figure is printed more than once, the table gives the largest.",
        "",
    ]
    for block, figures in BLOCKS.items():
        body = []
        for corner in corners:
            run = by_key.get((corner["name"], block, ""))
            cells = [corner["name"]] + [block_cell(run, names, reduce)
                                        for names, _, reduce in figures]
            if run is None:
                cells.append("**not run**")
            elif run.problem:
                cells.append("**failed**")
            else:
                cells.append("**" + "; ".join(run.missed) + "**" if run.missed else "none")
            body.append(cells)
        text += [block, "~" * len(block), ""]
        text += list_table(["Corner"] + [label for _, label, _ in figures] + ["Misses"], body)

    text += ["Misses and failed runs", "----------------------", ""]
    if not (whole_misses or block_misses or failed or absent):
        text += ["Every run gave its figures, and none missed.", ""]
    units = {row["name"]: f" {row['unit']}" if row.get("unit") else "" for row in rows}
    limits = {row["name"]: limit(row) for row in rows}
    for run, name in whole_misses:
        condition = f" at {run.at}" if run.at else ""
        text.append(f"- {run.corner}: {run.bench}{condition} gives {name} "
                    f"{number(run.values[name][0])}{units[name]}, against {limits[name]}.")
    for run in block_misses:
        text.append(f"- {run.corner}: the {run.bench} testbench misses: "
                    f"{'; '.join(run.missed)}.")
    for run in failed:
        condition = f" at {run.at}" if run.at else ""
        text.append(f"- {run.corner}: the {run.bench} run{condition} failed ({run.problem}). "
                    f"Its logs are in {run.folder}.")
    for corner, bench, at in absent:
        text.append(f"- {corner}: the {bench} run{f' at {at}' if at else ''} was not made.")
    return "\n".join(text) + "\n"


# MAIN

def progress(run):
    state = f"FAILED ({run.problem})" if run.problem else (
        f"missed {', '.join(run.missed)}" if run.missed else "done")
    label = " ".join(part for part in (run.corner, run.bench, run.at) if part)
    return f"{label}: {state}"


def main(argv=None):
    options = simruns.options(
        "Run the block testbenches and the whole circuit's function, op, loop and startup "
        f"benches at the corners of {CONFIG}, and write {DOC}.", argv)

    tables = simruns.load(ROOT, CONFIG)
    corners = tables[-1].get("corner", [])
    if not corners:
        raise SystemExit(f"{CONFIG} names no corners")
    rows = whole_rows(tables)
    sweep = sweeps(rows)
    state = source_state()
    runs = [Run(corner["name"], block) for corner in corners for block in BLOCKS]
    benches = sorted({row["figure"].split(".")[0] for row in rows}, key=WHOLE.index)
    runs += [Run(corner["name"], bench, at) for corner in corners for bench in benches
             for at in sweep[bench]]

    shutil.rmtree(ROOT / OUT, ignore_errors=True)
    started = datetime.datetime.now()
    clock = time.monotonic()
    try:
        build_tables(corners, options.jobs)
    except Exception as error:  # the op runs then build their own tables, or fail
        print(f"gm/ID tables not built ahead: {type(error).__name__}: {error}", flush=True)

    simruns.run_all(runs, options.jobs, lambda run: simulate(run, rows), progress)

    seconds = time.monotonic() - clock
    signed = [corner["name"] for table in tables[:-1] for corner in table.get("corner", [])]
    (ROOT / DOC).write_text(write_table(signed, corners, rows, sweep, runs, started, seconds,
                                        options.jobs, state))
    failed = [run for run in runs if run.problem]
    missed = [run for run in runs if run.missed]
    print(f"{len(runs)} runs in {seconds / 60:.1f} min: {len(failed)} failed, "
          f"{len(missed)} with misses. Wrote {DOC}.")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
