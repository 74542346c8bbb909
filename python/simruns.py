import argparse
import concurrent.futures
import math
import re
import shutil
import subprocess
import tomllib

MOST_JOBS = 3

# SIGNOFF SIM OUTPUT
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$")
SOURCE_LINE = re.compile(r"^Not a sign-off\. (.+); runs in \S+$")
STALLED = r"timestep too small|simulation\(s\) aborted|doAnalyses|no convergence"
# The whole-circuit decks give their figures only once out sits at four times inp, so an
# operating point that ngspice reached through its transient fallback is checked there. The
# block testbenches have no such guard and also count the fallback.
RAN_AWAY = re.compile(STALLED, re.I)
ABORTED = re.compile(STALLED + r"|source stepping failed", re.I)


def number_or_none(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None


def schematic_blocks(netlists):
    """Blocks that a run took from their schematics, from the netlists that signoff names.

    With every block drawn, signoff says "Configured netlists" (or "Extracted netlists")
    instead of naming any. None means that the run named no netlists at all.
    """
    if netlists.startswith("Schematic of "):
        return set(netlists.removeprefix("Schematic of ").split(", "))
    if netlists in ("Configured netlists", "Extracted netlists"):
        return set()
    return None


def read_stdout(run, deck, stdout, stderr, judge):
    """Row verdicts and named netlists of one `signoff sim` run, with every line accounted for.

    judge takes what a bench line prints after its colon and returns a reason to fail the
    run, or an empty string.
    """
    verdicts, netlists = {}, ""
    bench_line = re.compile(rf"^{re.escape(deck)} {re.escape(run.corner)}\b[^:]*: (.*)$")
    for line in stdout.splitlines():
        if not line.strip():
            continue
        row, source, bench = ROW_LINE.match(line), SOURCE_LINE.match(line), bench_line.match(line)
        if row:
            verdicts[row.group(1)] = (row.group(2), row.group(3))
        elif source:
            netlists = source.group(1)
        elif bench:
            reason = judge(bench.group(1))
            if reason:
                run.fail(reason)
        else:
            run.fail(f"unparsed line: {line.strip()}")
    for line in stderr.splitlines():
        if line.strip():
            run.fail(f"unparsed line on stderr: {line.strip()}")
    return verdicts, netlists


def check_logs(run, root, folder, pattern=ABORTED):
    # ngspice can stop a transient and still leave numbers behind, so every log is searched
    for log in sorted((root / folder).glob("spec/*/*/run.log")):
        aborted = pattern.search(log.read_text(errors="replace"))
        if aborted:
            run.fail(f"did not converge: {aborted.group(0)} in {log.relative_to(root)}")


# CONFIGURATION

def load(root, path):
    """Tables of a configuration, each included file ahead of the file that includes it."""
    with open(root / path, "rb") as handle:
        table = tomllib.load(handle)
    include = table.get("include", [])
    tables = []
    for name in [include] if isinstance(include, str) else include:
        tables += load(root, name)
    return tables + [table]


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = [f"at least {row['min']:g}{unit}"] if "min" in row else []
    parts += [f"at most {row['max']:g}{unit}"] if "max" in row else []
    return ", ".join(parts)


# RUNS

def options(description, argv):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--jobs", type=int, default=MOST_JOBS,
                        help=f"simulations at once, 1 to {MOST_JOBS}")
    parsed = parser.parse_args(argv)
    if not 1 <= parsed.jobs <= MOST_JOBS:
        parser.error(f"--jobs must be 1 to {MOST_JOBS}")
    for tool in ("signoff", "ngspice", "git"):
        if shutil.which(tool) is None:
            raise SystemExit(f"{tool} is not on the PATH")
    return parsed


def signoff_sim(root, config, deck, corner, out, at="", schematic=False):
    """One `signoff sim` on one thread, its command and output kept in sim.log."""
    command = ["signoff", "sim", config, deck, "--corner", corner, "-j", "1",
               "--out", out.as_posix()] + (["--at", at] if at else [])
    if schematic:
        command.append("--schematic")
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    (root / out).mkdir(parents=True, exist_ok=True)
    (root / out / "sim.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    return result


def run_all(runs, jobs, work, progress):
    def execute(run):
        try:
            work(run)
        except Exception as error:  # a crash marks its run, and the document is still written
            run.fail(f"{type(error).__name__}: {error}")
        print(progress(run), flush=True)

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(execute, runs))


def source_state(root, skip=()):
    """Commit, and the files the runs read that differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    status = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain", "--",
                             "spice", "benches", "python", "signoff/cesdriveamp.toml",
                             "signoff/cesdriveamp.limits.toml"],
                            cwd=root, capture_output=True, text=True).stdout
    changed = sorted(line[3:].strip() for line in status.splitlines())
    return commit, [name for name in changed if name not in skip]


# DOCUMENT

def made(started, seconds, jobs, state):
    commit, changed = state
    built = f"commit {commit}" + (f" with uncommitted changes in {', '.join(changed)}"
                                  if changed else "")
    return (f"The runs were made on {started:%Y-%m-%d} from {built}, and took "
            f"{seconds / 60:.1f} minutes with {jobs} simulations at once, each on one thread.")


def list_table(headings, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [headings] + body:
        for position, cell in enumerate(row):
            lines.append(("   * - " if position == 0 else "     - ") + (cell or " "))
    return lines + [""]
