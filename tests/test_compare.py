import csv
import datetime
import subprocess

import numpy as np
import pytest

import compare
import simruns
from conftest import CORE_LAYOUT, HEADER, NETLISTS, TWO_CORNERS

EXTRACTED, SCHEMATIC, MILLER = compare.SOURCES
CORNERS = ["tt", "ss_hot"]
VOUTS = [0.3, 1.65, 2.5]
ROWS = {
    "ground": {"name": "ground_rejection", "figure": "ground.rej_db", "min": 30, "unit": "dB"},
    "loop": {"name": "phase_margin", "figure": "loop.pm_deg", "min": 60, "unit": "deg",
             "at": {"vout": VOUTS}},
    "settle": {"name": "settling", "figure": "settle.ts_ns", "max": 300, "unit": "ns"},
}

# TOOL OUTPUT, in the form signoff sim prints it
LOOP_STDOUT = "\n".join([
    "loop tt vout=0.3: out_dc=0.29791, pm_deg=77.547, gm_db=15.222, crossings=1",
    "loop tt vout=1.65: out_dc=1.647, pm_deg=76.837, gm_db=14.668, crossings=1",
    "loop tt vout=2.5: out_dc=2.4964, pm_deg=76.124, gm_db=14.338, crossings=1",
    "row phase_margin, met on the schematic: 76.1236 deg (at least 60) at tt vout=2.5; "
    "3 values from 76.124 to 77.547",
    "row gain_margin, met on the schematic: 14.3381 dB (at least 10) at tt vout=2.5; "
    "3 values from 14.338 to 15.222",
    NETLISTS,
])
LOOP_VALUES = HEADER + "".join([
    "phase_margin,tt vout=0.3,77.5466,deg,schematic\n",
    "phase_margin,tt vout=1.65,76.8368,deg,schematic\n",
    "phase_margin,tt vout=2.5,76.1236,deg,schematic\n",
    "gain_margin,tt vout=0.3,15.2219,dB,schematic\n",
])
SETTLE_MISSED = "\n".join([
    "settle tt: outstart=0.79759, ts_rise_ns=312.5, ts_fall_ns=75.817, ts_ns=312.5",
    "row settling, missed on the schematic: 312.5 ns (at most 300) at tt",
    NETLISTS,
])
SETTLE_VALUES = HEADER + "settling,tt,312.5,ns,schematic\n"
GROUND_STDOUT = "\n".join([
    "ground tt: out_dc=1.647, rej_1meg=45.873, rej_db=45.873",
    "row ground_rejection, met on the schematic: 45.873 dB (at least 30) at tt",
    NETLISTS,
])
GROUND_VALUES = HEADER + "ground_rejection,tt,45.873,dB,schematic\n"
STAGE2 = """\
.subckt stage2 vdd vss out1 cn out vbp enb

XMn out out1 vss vss sg13_hv_nmos w=300u l=0.55u ng=30 $ output device
* COMPENSATION
XCc1 out cn cap_cmim w=40.8u l=40.8u $ 2.5 pF
.ends stage2
"""


def read(bench, stdout, values, returncode=0, stderr="", source=SCHEMATIC):
    run = compare.Run(source, "tt", bench)
    verdicts = compare.read_stdout(run, stdout, stderr)
    compare.read_values(run, ROWS[bench], verdicts, values, returncode, VOUTS)
    return run


def wrdata(path, frequency, rejection):
    lines = [" frequency         rejection        "]
    lines += [f" {point:.10e}  {value:.10e} " for point, value in zip(frequency, rejection)]
    path.write_text("\n".join(lines) + "\n")


def sweep():
    return 10 ** np.linspace(4, 7, 61)


# CONFIGURATIONS

CONFIG_TEXT = """\
include = "signoff/x.limits.toml"

[library]
cells = ["bias", "core"]
schematic = "spice/{cell}.spice"

# The core is drawn
""" + CORE_LAYOUT + """
[[cell]]
name = "bias"
layout = "build/gds/bias.gds"

[[bench]]
name = "ground"
deck = "benches/ground.sp"
"""


def test_core_layout_entry_is_dropped_and_nothing_else():
    text = compare.without_core_layout(CONFIG_TEXT)
    assert "core.gds" not in text and "The core is drawn" not in text
    assert 'layout = "build/gds/bias.gds"' in text
    assert 'deck = "benches/ground.sp"' in text


def test_configuration_without_a_core_entry_is_refused():
    text = CONFIG_TEXT.replace('name = "core"', 'name = "divider"')
    with pytest.raises(ValueError, match="no \\[\\[cell\\]\\] entry for the core"):
        compare.without_core_layout(text)


def test_miller_core_includes_the_twin():
    core = ".include stage1.spice\n.include stage2.spice\n\n.subckt core a b\n.ends core\n"
    text = compare.miller_core(core)
    assert ".include ../../../spice/stage2_miller.spice" in text
    assert ".include ../../../spice/stage1.spice" in text
    assert "stage2.spice" not in text


def test_core_without_stage2_include_is_refused():
    with pytest.raises(ValueError, match="0 times"):
        compare.miller_core(".include stage1.spice\n.subckt core a b\n.ends core\n")


# SIGNOFF OUTPUT

def test_loop_gives_one_margin_per_output_level():
    run = read("loop", LOOP_STDOUT, LOOP_VALUES)
    assert run.problem == ""
    assert run.values == {0.3: 77.5466, 1.65: 76.8368, 2.5: 76.1236}
    assert run.netlists == "Schematic of pdctl, bias, core, divider"


def test_missed_row_keeps_its_figure():
    run = read("settle", SETTLE_MISSED, SETTLE_VALUES, returncode=1)
    assert run.problem == ""
    assert run.missed and run.values == {None: 312.5}


def test_missing_output_level_fails():
    values = LOOP_VALUES.replace("phase_margin,tt vout=1.65,76.8368,deg,schematic\n", "")
    run = read("loop", LOOP_STDOUT, values)
    assert "has the conditions 0.3, 2.5" in run.problem


def test_unmeasured_row_fails():
    stdout = "\n".join([
        "settle tt: ngspice: exit code 1; see build/x/spec/settle/tt/run.log",
        "row settling, not measured: 1 of 1 runs gave no value: at tt, ngspice: exit code 1",
        NETLISTS,
    ])
    run = read("settle", stdout, HEADER, returncode=1)
    assert run.problem.startswith("bench says: ngspice: exit code 1")
    assert run.values == {}


def test_row_without_verdict_fails():
    run = read("ground", GROUND_STDOUT.replace("row ground_rejection", "row other"),
               GROUND_VALUES)
    assert "ground_rejection absent" in run.problem


@pytest.mark.parametrize("value", ["nan", "", "45.8 dB"])
def test_unreadable_value_fails(value):
    run = read("ground", GROUND_STDOUT, GROUND_VALUES.replace("45.873,dB", f"{value},dB"))
    assert run.problem.startswith("unreadable line in values.csv")


def test_unparsed_line_fails():
    run = read("ground", GROUND_STDOUT + "\nSegmentation fault", GROUND_VALUES)
    assert run.problem == "unparsed line: Segmentation fault"


def test_stderr_fails():
    run = read("ground", GROUND_STDOUT, GROUND_VALUES, stderr="Traceback (most recent call)")
    assert run.problem.startswith("unparsed line on stderr")


def test_exit_code_with_the_row_met_fails():
    run = read("ground", GROUND_STDOUT, GROUND_VALUES, returncode=1)
    assert run.problem == "signoff exit 1 with ground_rejection met"


# GROUND CURVE

def test_curve_is_read_and_agrees_with_the_figure(tmp_path):
    frequency = sweep()
    wrdata(tmp_path / "ground.txt", frequency, 53.6 - 7.727 * frequency / 1e6)
    run = read("ground", GROUND_STDOUT, GROUND_VALUES)
    compare.read_curve(run, tmp_path / "ground.txt")
    assert len(run.curve[0]) == 61
    assert compare.curve_point(run, 1e6) == 45.873
    assert compare.curve_point(run, 1e4) == pytest.approx(53.523, abs=1e-3)


def test_curve_that_disagrees_with_the_figure_fails(tmp_path):
    frequency = sweep()
    wrdata(tmp_path / "ground.txt", frequency, np.full(61, 44.0))
    run = read("ground", GROUND_STDOUT, GROUND_VALUES)
    with pytest.raises(compare.SpiceDataError, match="the bench printed 45.8730 dB"):
        compare.read_curve(run, tmp_path / "ground.txt")


def test_short_sweep_fails(tmp_path):
    frequency = 10 ** np.linspace(5, 7, 41)
    wrdata(tmp_path / "ground.txt", frequency, np.full(41, 45.873))
    run = read("ground", GROUND_STDOUT, GROUND_VALUES)
    with pytest.raises(compare.SpiceDataError, match="sweep runs from 1e\\+05"):
        compare.read_curve(run, tmp_path / "ground.txt")


def test_missing_curve_fails(tmp_path):
    run = read("ground", GROUND_STDOUT, GROUND_VALUES)
    with pytest.raises(compare.SpiceDataError, match="file is missing"):
        compare.read_curve(run, tmp_path / "ground.txt")


# NETLIST CHECK

def netlist_run(tmp_path, monkeypatch, source, cells, netlists):
    monkeypatch.setattr(compare, "ROOT", tmp_path)
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "stage2.spice").write_text(STAGE2)
    folder = tmp_path / "run"
    (folder / "spec" / "ground" / "tt").mkdir(parents=True)
    (folder / "spec" / "ground" / "tt" / "cells.spice").write_text(cells)
    run = compare.Run(source, "tt", "ground", netlists=netlists)
    compare.check_netlist(run, folder)
    return run


def test_schematic_run_holds_the_expected_stage2(tmp_path, monkeypatch):
    cells = "* The cells of bench ground\n" + STAGE2.replace(" $ output device", "")
    run = netlist_run(tmp_path, monkeypatch, SCHEMATIC, cells,
                      "Schematic of pdctl, bias, core, divider")
    assert run.problem == ""


def test_other_stage2_fails(tmp_path, monkeypatch):
    cells = STAGE2.replace("XCc1 out cn", "XCc1 out cz")
    run = netlist_run(tmp_path, monkeypatch, SCHEMATIC, cells,
                      "Schematic of pdctl, bias, core, divider")
    assert "does not hold spice/stage2.spice" in run.problem


def test_extracted_run_on_the_schematic_fails(tmp_path, monkeypatch):
    run = netlist_run(tmp_path, monkeypatch, EXTRACTED, STAGE2,
                      "Schematic of pdctl, bias, core, divider")
    assert run.problem == "extracted core ran the schematic of the core"


def test_schematic_run_on_the_extraction_fails(tmp_path, monkeypatch):
    run = netlist_run(tmp_path, monkeypatch, SCHEMATIC, STAGE2,
                      "Schematic of pdctl, bias, divider")
    assert run.problem == "schematic core ran the extraction of the core"


# DOCUMENT AND CSV

def complete_runs():
    frequency = sweep()
    runs = []
    for number, source in enumerate(compare.SOURCES):
        for corner in CORNERS:
            offset = 10.0 * (source is MILLER)
            ground = compare.Run(source, corner, "ground", values={None: 45.873 - offset})
            ground.curve = (frequency, 53.6 - offset - 7.727 * frequency / 1e6)
            loop = compare.Run(source, corner, "loop",
                               values={vout: 76.0 - 4 * (source is MILLER) + vout
                                       for vout in VOUTS})
            settle = compare.Run(source, corner, "settle", values={None: 92.2 + number})
            for run in (ground, loop, settle):
                run.netlists = "Schematic of pdctl, bias" + (", core" if source.stage2 else "")
            runs += [ground, loop, settle]
    return runs


def document(runs):
    return compare.write_doc(CORNERS, VOUTS, ROWS, runs, datetime.datetime(2000, 1, 1), 330.0,
                             3, ("abc1234", []))


def test_document_gives_every_figure_with_its_source():
    text = document(complete_runs())
    assert "This file is generated by python/compare.py" in text
    assert "took 5.5 minutes with 3 simulations at once" in text
    assert ("printed ``Schematic of pdctl, bias`` for the extracted core, "
            "``Schematic of pdctl, bias, core`` for the schematic core") in text
    assert "- extracted core\n     - schematic core\n     - schematic Miller twin" in text
    assert "   * - ss_hot\n     - 1 MHz\n     - 45.9\n     - 45.9\n     - 35.9" in text
    assert "   * - tt\n     - 2.5\n     - 78.5\n     - 78.5\n     - 74.5" in text
    assert "   * - tt\n     - 92\n     - 93\n     - 94" in text
    assert "rejects a 1 MHz ripple on vss by 10.0 dB more than the Miller twin" in text
    assert "phase margin is 4.0 deg higher" in text
    assert "It settles 1.0 ns sooner." in text
    assert "Failed runs" not in text


def test_document_marks_misses_and_failures():
    runs = complete_runs()
    runs[0].values[None] = 25.0
    runs[4].fail("did not converge: timestep too small")
    text = document(runs)
    assert "**25.0 miss**" in text
    assert text.count("**failed**") == 3
    assert "the loop run of the extracted core failed (did not converge" in text
    assert "rejects a 1 MHz ripple" not in text


def test_absent_run_is_listed():
    text = document(complete_runs()[1:])
    assert "**not run**" in text
    assert "- tt: the ground run of the extracted was not made." in text


def test_csv_holds_the_curves_and_margins(tmp_path, monkeypatch):
    monkeypatch.setattr(compare, "ROOT", tmp_path)
    (tmp_path / compare.OUT).mkdir(parents=True)
    written = compare.write_csv(complete_runs(), CORNERS, VOUTS)
    assert [path.name for path in written] == [
        "ground_extracted.csv", "ground_schematic.csv", "ground_miller.csv", "phase_margin.csv"]
    with open(tmp_path / compare.OUT / "ground_miller.csv") as handle:
        rows = list(csv.reader(handle))
    assert rows[0] == ["frequency_hz", "rejection_db_tt", "rejection_db_ss_hot"]
    assert len(rows) == 62
    assert rows[1] == ["10000", "43.5227", "43.5227"]
    with open(tmp_path / compare.OUT / "phase_margin.csv") as handle:
        margins = list(csv.reader(handle))
    assert len(margins) == 1 + 3 * 2 * 3
    assert margins[-1] == ["miller", "ss_hot", "2.5", "74.5"]


# WHOLE SCRIPT ON A STAND-IN TOOL

LIMITS = 'kind = "models"\nkit = "ihp-sg13g2"\n\n' + TWO_CORNERS + """
[[spec]]
name = "ground_rejection"
figure = "ground.rej_db"
min = 30
unit = "dB"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 60
unit = "deg"
at = {vout = [0.3, 1.65, 2.5]}

[[spec]]
name = "settling"
figure = "settle.ts_ns"
max = 300
unit = "ns"
"""


def project(root):
    (root / "signoff" / "x.limits.toml").write_text(LIMITS)
    (root / "signoff" / "cesdriveamp.toml").write_text(CONFIG_TEXT)
    (root / "spice").mkdir()
    (root / "spice" / "core.spice").write_text(
        ".include stage1.spice\n.include stage2.spice\n.subckt core a b\n.ends core\n")
    (root / "spice" / "stage2.spice").write_text(STAGE2)
    (root / "spice" / "stage2_miller.spice").write_text(
        STAGE2.replace("XCc1 out cn", "XCc1 out cz"))


def stand_in(root, broken):
    """Answers signoff sim as the tool would, and git with a commit and a clean tree."""
    def run(command, cwd, capture_output, text):
        if command[0] == "git":
            return subprocess.CompletedProcess(command, 0, "abc1234\n", "")
        config, bench, corner = command[2], command[3], command[5]
        out = root / command[command.index("--out") + 1]
        source = config.split("/")[-1].removesuffix(".toml")
        twin = source == "miller"
        netlists = "Schematic of pdctl, bias" + (", core" if source != "extracted" else "")
        stage2 = (root / "spice" / ("stage2_miller.spice" if twin else "stage2.spice")).read_text()
        levels = ["vout=0.3", "vout=1.65", "vout=2.5"] if bench == "loop" else [""]
        values = [HEADER.strip()]
        for level in levels:
            name = corner + ("_" + level.replace("=", "_") if level else "")
            folder = out / "spec" / bench / name
            folder.mkdir(parents=True)
            (folder / "run.log").write_text("Note: Simulation executed from .control section\n")
            (folder / "cells.spice").write_text(stage2 if source != "extracted" else "X0 a b c\n")
            where = f"{corner} {level}".strip()
            figure = {"ground": 45.873 - 12 * twin, "loop": 77.0 - twin, "settle": 94 + 135 * twin}
            row = ROWS[bench]["name"]
            values.append(f"{row},{where},{figure[bench]},,schematic")
            if bench == "ground":
                frequency = sweep()
                wrdata(folder / "ground.txt", frequency,
                       figure[bench] + 7.727 - 7.727 * frequency / 1e6)
        (out / "spec" / "values.csv").write_text("\n".join(values) + "\n")
        if (source, corner, bench) == broken:
            stdout = (f"{bench} {corner}: ngspice: exit code 1; see run.log\n"
                      f"row {ROWS[bench]['name']}, not measured: 1 of 1 runs gave no value\n")
            return subprocess.CompletedProcess(command, 1, stdout + netlists, "")
        stdout = "\n".join([f"{bench} {corner} {level}".strip() + ": out_dc=1.647"
                            for level in levels] +
                           [f"row {ROWS[bench]['name']}, met on the schematic: 1 at {corner}",
                            f"Not a sign-off. {netlists}; runs in {out}/spec"])
        return subprocess.CompletedProcess(command, 0, stdout, "")
    return run


@pytest.mark.parametrize("broken", [None, ("miller", "ss_hot", "settle")])
def test_script_exit_follows_the_runs(project_tree, monkeypatch, broken):
    root = project_tree
    project(root)
    monkeypatch.setattr(compare, "ROOT", root)
    monkeypatch.setattr(compare, "CONFIG", "signoff/cesdriveamp.toml")
    monkeypatch.setattr(simruns.subprocess, "run", stand_in(root, broken))
    status = compare.main(["--jobs", "1"])
    text = (root / compare.DOC).read_text()
    margins = root / compare.OUT / "phase_margin.csv"
    if broken:
        assert status == 1
        assert "the settle run of the schematic Miller twin failed (bench says: ngspice" in text
        assert not margins.exists()
    else:
        assert status == 0
        assert "Failed runs" not in text
        assert "rejects a 1 MHz ripple on vss by 12.0 dB more" in text
        assert margins.read_text().count("\n") == 1 + 3 * 2 * 3
        assert (root / "build/compare/miller/core.spice").read_text().startswith(
            ".include ../../../spice/stage1.spice\n.include ../../../spice/stage2_miller.spice")
