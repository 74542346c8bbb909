import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import fit_model
from loopgain import margins
from noise import read_noise, readout
from settling import settling_time, window_mean
from spicedata import read_parameters, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "cesdriveamp.osdi"
# Longest first, so that the workers end together.
CIRCUIT = ["circuit_loop.sp", "circuit_noise.sp", "circuit_fullscale.sp", "circuit_kick.sp",
           "circuit_steps.sp", "circuit_closed.sp"]
MODEL = ["model_closed.sp", "model_loop.sp", "model_settle.sp", "model_steps.sp", "model_kick.sp",
         "model_fullscale.sp", "model_noise.sp"]
WORKERS = 3
TIMEOUT = 900  # s for one ngspice run, a guard against a hung run: under CI's load one took over 300 s
ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|"
                    r"Timestep too small|operating point off|start level off|no such command|"
                    r"Unable to open input file|cannot open", re.M)

# SETTLING AND KICK
TOLERANCE = 0.5e-3  # V
SETTLE_EDGES = (1e-6, 2e-6)  # s, model_settle.sp
SETTLE_WINDOW = 100e-9  # s, mean before each next edge
KICK_WINDOW = 0.2e-6  # s
KICKS = {"high": (fit_model.KICK_HIGH, 2.5), "low": (fit_model.KICK_LOW, 0.3)}
FULLSCALE_EDGES = (0.1e-6, 0.6e-6, 1.1e-6)  # s, rise, fall and end of the full-scale steps
SUPPLY_LEVELS = {"idd_low": 0.3, "idd": 1.65, "idd_high": 2.5}  # V at out

class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run the bench through signoff")
    folder, header, netlist = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing: compile model/cesdriveamp.va first (make model)")
    return folder, header, netlist


def run_deck(name, folder, header, netlist):
    """Run one deck with the corner's header and netlist in folder, return its wall time."""
    lines = (DECKS / name).read_text().replace("$ROOT", str(ROOT)).splitlines()
    lines[1:1] = [f".include {header}", f".include {netlist}",
                  f".include {ROOT / 'spice' / 'cesdriveamp.spice'}"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text("\n".join(lines) + "\n")
    start = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} ran over {TIMEOUT} s") from None
    log = result.stdout + result.stderr
    (folder / f"{Path(name).stem}.log").write_text(log)
    errors = ERRORS.findall(log)
    if result.returncode != 0 or errors:
        found = [line.strip() for line in log.splitlines() if ERRORS.search(line)][:3]
        raise BenchError(f"{name} failed (exit {result.returncode}): {'; '.join(found)}")
    return time.monotonic() - start


def run_all(names, folder, header, netlist):
    return run_jobs({name: (lambda name=name: run_deck(name, folder, header, netlist))
                     for name in names})


def run_jobs(jobs):
    """Run named jobs on the workers and return their results by name."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


# FIGURES

def bandwidth(path):
    frequency, vectors = read_wrdata(path, names=["gain"], scale_name="frequency")
    gain = vectors["gain"]
    below = np.flatnonzero(gain < gain[0] - 3)
    if len(below) == 0 or below[0] == 0:
        raise BenchError(f"{path}: the gain does not fall 3 dB inside the sweep")
    index = int(below[0])
    log_f = np.interp(gain[0] - 3, gain[index - 1:index + 1][::-1],
                      np.log10(frequency[index - 1:index + 1])[::-1])
    return float(10 ** log_f)


def phase_margin(path):
    frequency, vectors = read_wrdata(path, names=["t"], scale_name="frequency")
    return margins(frequency, vectors["t"])


def input_noise(path):
    return readout(read_noise(path), 1e5, exclude=["rs"]).input_density


def settle(path):
    time_, vectors = read_wrdata(path, names=["v(out)"], scale_name="time")
    out = vectors["v(out)"]
    rise, fall = SETTLE_EDGES
    common = dict(tolerance=TOLERANCE, window=SETTLE_WINDOW)
    rising = settling_time(time_, out, rise, end=fall, **common)
    falling = settling_time(time_, out, fall, **common)
    return max(rising, falling)


def fullscale(path):
    """Settling times of the full-scale rise and fall to 0.5 mV."""
    time_, vectors = read_wrdata(path, names=["v(out)"], scale_name="time")
    out = vectors["v(out)"]
    rise, fall, _ = FULLSCALE_EDGES
    common = dict(tolerance=TOLERANCE, window=SETTLE_WINDOW)
    return {"rise": settling_time(time_, out, rise, end=fall, **common),
            "fall": settling_time(time_, out, fall, **common)}


def supply(folder):
    """Supply current at out 0.3, 1.65 and 2.5 V, by output level."""
    values = read_parameters(folder / "supply.par", ["idd_low", "idd_high", "out_low", "out_high"],
                             ["idd"])
    for name, level in (("out_low", 0.3), ("out_high", 2.5)):
        if abs(values[name] - level) > 0.02:
            raise BenchError(f"{folder / 'supply.par'}: {name} is {values[name]:.4g} V, "
                             f"expected {level:g} V")
    if "idd" not in values:
        values["idd"] = read_parameters(folder / "operating.par", fit_model.OPERATING_KEYS)["idd"]
    return {level: values[name] for name, level in SUPPLY_LEVELS.items()}


def kick_recovery(path):
    """Recovery time of each kick, the whole window where the output misses four times the input."""
    time_, vectors = read_wrdata(path, names=["v(out)", "v(inp)"], scale_name="time")
    out, inp = vectors["v(out)"], vectors["v(inp)"]
    times = {}
    for name, ((connect, stop), level) in KICKS.items():
        final = window_mean(time_, out, stop - KICK_WINDOW, stop)
        expected = 4 * window_mean(time_, inp, stop - KICK_WINDOW, stop)
        if abs(final - expected) > 5e-3 or abs(final - level) > 0.05:
            times[name] = stop - connect
            continue
        times[name] = settling_time(time_, out, connect, TOLERANCE, window=KICK_WINDOW, end=stop)
    return times


def step_slopes(path):
    """Fastest rise and fall of each step in the step bench's record, in V/us."""
    time_, vectors = read_wrdata(path, names=["v(out)"], scale_name="time")
    slope = np.gradient(vectors["v(out)"], time_) / 1e6
    edges = fit_model.STEP_EDGES
    names = ["rise_1v", "rise_high", "fall_high", "fall_1v"]
    slopes = {}
    for name, start, stop in zip(names, edges[:-1], edges[1:]):
        inside = slope[(time_ > start) & (time_ < stop)]
        slopes[name] = float(inside.max() if name.startswith("rise") else -inside.min())
    return slopes


def fit_from_runs(names, folder, header, netlist, model_folder):
    """Run the transistor decks, fit the model to them and write its card in both folders."""
    circuit_folder = folder / "circuit"
    times = run_all(names, circuit_folder, header, netlist)
    parameters, notes = fit_model.fit(circuit_folder)
    model_folder.mkdir(parents=True, exist_ok=True)
    for place in (model_folder, folder):
        (place / "model.param").write_text(parameters.model_card())
    return circuit_folder, parameters, notes, times


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Fit the Verilog-A model at one corner from transistor runs and compare it "
                    "with them; run through signoff as the bench named model.")
    parser.parse_args(argv)
    started = time.monotonic()

    folder, header, netlist = environment()
    model_folder = folder / "model"

    # TRANSISTOR RUNS AND FIT
    circuit_folder, parameters, notes, times = fit_from_runs(CIRCUIT, folder, header, netlist,
                                                             model_folder)

    # MODEL RUNS
    circuit_noise = input_noise(circuit_folder / "noise.raw")
    times.update(run_all(MODEL, model_folder, header, netlist))

    # COMPARISON
    circuit_bw = bandwidth(circuit_folder / "closed.txt")
    model_bw = bandwidth(model_folder / "closed.txt")
    circuit_loop = phase_margin(circuit_folder / "loop.txt")
    model_loop = phase_margin(model_folder / "loop.txt")
    circuit_kick = kick_recovery(circuit_folder / "kick.txt")
    model_kick = kick_recovery(model_folder / "kick.txt")
    kick_errors = {name: abs(model_kick[name] - circuit_kick[name]) / circuit_kick[name]
                   for name in KICKS}
    circuit_fullscale = fullscale(circuit_folder / "fullscale.txt")
    model_fullscale = fullscale(model_folder / "fullscale.txt")
    fullscale_errors = {name: abs(model_fullscale[name] - circuit_fullscale[name])
                        / circuit_fullscale[name] for name in circuit_fullscale}
    circuit_supply = supply(circuit_folder)
    model_supply = supply(model_folder)
    supply_errors = {level: abs(model_supply[level] - circuit_supply[level]) / circuit_supply[level]
                     for level in circuit_supply}
    settle_time = settle(model_folder / "settle.txt")
    circuit_steps = step_slopes(circuit_folder / "steps.txt")
    model_steps = step_slopes(model_folder / "steps.txt")
    model_noise = input_noise(model_folder / "noise.raw")

    figures = [("bw_error_pct", 100 * abs(model_bw - circuit_bw) / circuit_bw),
               ("bw_mhz", model_bw / 1e6), ("circuit_bw_mhz", circuit_bw / 1e6),
               ("pm_deg", model_loop.pm), ("circuit_pm_deg", circuit_loop.pm),
               ("settle_ns", settle_time * 1e9),
               ("kick_error_pct", 100 * max(kick_errors.values())),
               ("kick_ns", max(model_kick.values()) * 1e9),
               ("circuit_kick_ns", max(circuit_kick.values()) * 1e9),
               *((f"kick_{name}_error_pct", 100 * kick_errors[name]) for name in KICKS),
               ("fullscale_error_pct", 100 * max(fullscale_errors.values())),
               *((f"fullscale_{name}_error_pct", 100 * fullscale_errors[name])
                 for name in fullscale_errors),
               ("fullscale_ns", max(model_fullscale.values()) * 1e9),
               ("circuit_fullscale_ns", max(circuit_fullscale.values()) * 1e9),
               ("supply_error_pct", 100 * max(supply_errors.values())),
               ("en_nv", model_noise * 1e9), ("circuit_en_nv", circuit_noise * 1e9)]
    comments = [f"{key} {value:.6g}" for key, value in
                {**vars(parameters), **notes}.items()]
    comments += [f"kick {name}: model {model_kick[name] * 1e9:.4g} ns, "
                 f"transistors {circuit_kick[name] * 1e9:.4g} ns" for name in KICKS]
    comments += [f"fastest {name.replace('_', ' ')} step: model {model_steps[name]:.4g} V/us, "
                 f"transistors {circuit_steps[name]:.4g} V/us" for name in circuit_steps]
    comments += [f"full-scale {name} to 0.5 mV: model {model_fullscale[name] * 1e9:.4g} ns, "
                 f"transistors {circuit_fullscale[name] * 1e9:.4g} ns" for name in circuit_fullscale]
    comments += [f"supply at out {level:g} V: model {model_supply[level] * 1e3:.4g} mA, "
                 f"transistors {circuit_supply[level] * 1e3:.4g} mA" for level in circuit_supply]
    comments += [f"{name} {seconds:.1f} s" for name, seconds in times.items()]
    comments.append(f"whole bench {time.monotonic() - started:.1f} s")

    print_results(comments, figures)
    return 0


def print_results(comments, figures):
    """Comments as starred lines, then each figure as name = value for signoff."""
    for figure, value in figures:
        if not np.isfinite(value):
            raise BenchError(f"{figure} came out as {value}")
    for line in comments:
        print(f"* {line}")
    for figure, value in figures:
        print(f"{figure} = {value:.6g}")


def run_bench(main, name):
    """Exit with main's status, or with 1 and the reason on stderr when a run fails."""
    try:
        sys.exit(main())
    except (BenchError, OSError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run_bench(main, "model_bench")
