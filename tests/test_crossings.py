import datetime

import pytest

import crossings
from conftest import HEADER, NETLISTS

LOOP_ROWS = [
    {"name": "phase_margin", "figure": "loop.pm_deg", "min": 60, "unit": "deg",
     "at": {"vout": [0.3, 1.65, 2.5]}},
    {"name": "unity_crossings", "figure": "loop.crossings", "max": 1,
     "at": {"vout": [0.3, 1.65, 2.5]}},
]
OP_ROWS = [{"name": "headroom", "figure": "op.margin_mv", "min": 50, "unit": "mV"}]
STARTUP_ROWS = [{"name": "startup", "figure": "startup.wake_us", "max": 10, "unit": "us",
                 "at": {"tramp": [1e-8, 1e-6, 1e-4]}}]
ROWS = OP_ROWS + LOOP_ROWS + STARTUP_ROWS

# TOOL OUTPUT, in the form signoff sim prints it
LOOP_MET = "\n".join([
    "loop ff_hot_low vout=0.3: out_dc=0.29662, pm_deg=76.564, gm_db=17.094, crossings=1",
    "row phase_margin, met on the schematic: 76.5639 deg (at least 60) at ff_hot_low vout=0.3",
    "row unity_crossings, met on the schematic: 1 (at most 1) at ff_hot_low vout=0.3",
    NETLISTS,
])
LOOP_VALUES = HEADER + ("phase_margin,ff_hot_low vout=0.3,76.5639,deg,schematic\n"
                        "unity_crossings,ff_hot_low vout=0.3,1.0,,schematic\n")
OP_MISSED = "\n".join([
    "op ff_hot_low: margin_mv=-20.3",
    "row headroom, missed on the schematic: -20.3 mV (at least 50) at ff_hot_low",
    NETLISTS,
])
OP_VALUES = HEADER + "headroom,ff_hot_low,-20.3,mV,schematic\n"
STARTUP_STALLED = "\n".join([
    "startup ff_hot_low tramp=1e-06: ngspice: doAnalyses: TRAN:  Timestep too small; "
    "time = 1.60058e-05, timestep = 2.5e-20: trouble with node \"pd\", tran simulation(s) "
    "aborted and 1 more; see build/x/spec/startup/ff_hot_low_tramp_1e-06/run.log",
    "row startup, not measured: 1 of 1 runs gave no value: at ff_hot_low tramp=1e-06, "
    "ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.60058e-05, timestep = 2.5e-20: "
    "trouble with node \"pd\", tran simulation(s) aborted and 1 more; see build/x/run.log",
    NETLISTS,
])

# BIAS TESTBENCH LOG
BIAS_FIGURES = """\
wake_us = 8.951e-01
wake_us = 6.054e-01
iref_ua = 1.293e+01
block_ua = 7.821e+01
source_headroom = 5.364e-01
mirror_headroom = 5.447e-01
supply_v            =  3.000000e+00
down_ua = 2.1e-04
"""
BIAS_MISSES = """\
MISS: PMOS source headroom outside 0.45 V +/- 60 mV
MISS: block current above the 70 uA bias budget
failures = 2
"""
BIAS_STDOUT = "\n".join([
    "block_bias ff_hot_low: ngspice: exit code 1; see build/x/spec/block_bias/run.log",
    "Not a sign-off. Schematic of bias; runs in build/x/spec",
])


def whole(bench, stdout, values, returncode=1, at="", stderr=""):
    run = crossings.Run("ff_hot_low", bench, at)
    crossings.read_whole(run, ROWS, stdout, stderr, values, returncode)
    return run


def bias(log, returncode=1, stdout=BIAS_STDOUT):
    run = crossings.Run("ff_hot_low", "bias")
    crossings.read_block(run, stdout, "", log, returncode)
    return run


# WHOLE-CIRCUIT PARSER

def test_met_rows_give_their_figures():
    run = whole("loop", LOOP_MET, LOOP_VALUES, returncode=0, at="vout=0.3")
    assert run.problem == ""
    assert run.values == {"phase_margin": [76.5639], "unity_crossings": [1.0]}
    assert run.missed == []
    assert run.source.startswith("Schematic of")


def test_missed_row_is_a_miss_not_a_failure():
    run = whole("op", OP_MISSED, OP_VALUES)
    assert run.problem == ""
    assert run.missed == ["headroom"]
    assert run.values["headroom"] == [-20.3]


def test_non_convergent_run_fails():
    run = whole("startup", STARTUP_STALLED, HEADER, at="tramp=1e-06")
    assert "did not converge" in run.problem
    assert "startup" not in run.values


def test_unmeasured_row_fails_without_convergence_words():
    stdout = STARTUP_STALLED.replace("doAnalyses: TRAN:  Timestep too small", "exit code 1")
    stdout = stdout.replace("tran simulation(s) aborted", "see the log")
    run = whole("startup", stdout, HEADER, at="tramp=1e-06")
    assert "startup not measured" in run.problem


@pytest.mark.parametrize("extra", ["Segmentation fault (core dumped)",
                                   "note: the corner has no hbt key",
                                   "row headroom met 121 mV"])
def test_unparsed_stdout_line_fails(extra):
    run = whole("op", OP_MISSED.replace(NETLISTS, extra + "\n" + NETLISTS), OP_VALUES)
    assert run.problem == f"unparsed line: {extra}"


def test_stderr_line_fails():
    run = whole("loop", LOOP_MET, LOOP_VALUES, returncode=0, at="vout=0.3",
                stderr="Traceback (most recent call last):")
    assert run.problem.startswith("unparsed line on stderr")


@pytest.mark.parametrize("value", ["n/a", "nan", "inf", ""])
def test_unparsed_value_fails(value):
    run = whole("op", OP_MISSED, OP_VALUES.replace("-20.3,mV", f"{value},mV"))
    assert run.problem.startswith("unparsed line in values.csv")


def test_row_without_verdict_fails():
    stdout = "\n".join(line for line in LOOP_MET.splitlines() if "unity_crossings" not in line)
    run = whole("loop", stdout, LOOP_VALUES, returncode=0, at="vout=0.3")
    assert "unity_crossings absent" in run.problem


def test_exit_code_without_a_miss_fails():
    run = whole("loop", LOOP_MET, LOOP_VALUES, returncode=1, at="vout=0.3")
    assert run.problem == "signoff exit 1 with no row missed"


def test_values_of_another_corner_are_not_taken():
    run = whole("op", OP_MISSED, OP_VALUES.replace("ff_hot_low", "ff_hot"))
    assert run.problem == "headroom: 0 values in values.csv, expected 1"


# BLOCK PARSER

def test_block_misses_are_read_with_the_figures():
    run = bias(BIAS_FIGURES + BIAS_MISSES)
    assert run.problem == ""
    assert run.missed == ["PMOS source headroom outside 0.45 V +/- 60 mV",
                          "block current above the 70 uA bias budget"]
    assert run.values["wake_us"] == [0.8951, 0.6054]
    assert run.values["block_ua"] == [78.21]
    assert crossings.block_cell(run, ["wake_us"], max) == "0.895"


def test_clean_block_run():
    log = BIAS_FIGURES + "failures = 0\n"
    run = bias(log, returncode=0, stdout=BIAS_STDOUT.replace(
        "ngspice: exit code 1; see build/x/spec/block_bias/run.log", "iref_ua=12.93"))
    assert run.problem == "" and run.missed == []


def test_non_convergent_block_run_fails():
    log = BIAS_FIGURES + "doAnalyses: TRAN:  Timestep too small; time = 4.1e-05\n" + \
        "tran simulation(s) aborted\nfailures = 0\n"
    assert "did not converge" in bias(log, returncode=0).problem


def test_failed_operating_point_fails():
    log = "Warning: source stepping failed\nNote: Transient op started\n" + BIAS_FIGURES + \
        "failures = 0\n"
    assert "did not converge" in bias(log, returncode=0).problem


def test_block_crash_without_count_fails():
    assert "no failure count" in bias(BIAS_FIGURES, returncode=1).problem


def test_count_that_disagrees_with_the_misses_fails():
    log = BIAS_FIGURES + BIAS_MISSES.replace("failures = 2", "failures = 3")
    assert "disagree" in bias(log).problem


@pytest.mark.parametrize("line", ["iref_ua = 1.29e+", "iref_ua = nan", "failures = two"])
def test_unparsed_block_line_fails(line):
    log = BIAS_FIGURES.replace("iref_ua = 1.293e+01", line) + BIAS_MISSES
    assert bias(log).problem.startswith(("unparsed line", "no figure"))


def test_missing_block_figure_fails():
    log = BIAS_FIGURES.replace("block_ua = 7.821e+01\n", "") + BIAS_MISSES
    assert bias(log).problem == "no figure for block_ua"


# OP COMMENT LINES

def test_least_margin_names_device_and_level():
    post = "\n".join([
        "* out 0.2966 V",
        "* Mca  vds   262.4 vdsat  187.3 margin    75.2 mV",
        "* out 2.496 V",
        "* Msa  vds   443.5 vdsat  276.7 margin   166.8 mV",
        "* Mca  vds   170.4 vdsat  190.7 margin   -20.3 mV",
        "* least margin: Mca at -20.3 mV",
        "margin_mv = -20.3",
    ])
    assert crossings.least_margin(post) == "Mca at out 2.50 V"


# TABLE WRITER

CORNER = {"name": "ff_hot_low", "process": "ff", "vdd": 3.0, "temp": 85, "res": "bcs",
          "cap": "bcs"}
SWEEP = {"function": [""], "op": [""], "loop": ["vout=0.3"], "startup": ["tramp=1e-06"]}


def table(runs):
    return crossings.write_table(["tt", "ss_hot"], [CORNER], ROWS, SWEEP, runs,
                                 datetime.datetime(2026, 1, 2), 90.0, 3,
                                 ("abc1234", ["spice/bias.spice"]))


def test_table_marks_misses_and_failures():
    runs = [whole("op", OP_MISSED, OP_VALUES),
            whole("loop", LOOP_MET, LOOP_VALUES, returncode=0, at="vout=0.3"),
            whole("startup", STARTUP_STALLED, HEADER, at="tramp=1e-06"),
            bias(BIAS_FIGURES + BIAS_MISSES)]
    text = table(runs)
    assert "**-20.3 miss**" in text
    assert "     - 76.6" in text
    assert "**failed**" in text
    assert "- ff_hot_low: op gives headroom -20.3 mV, against at least 50 mV." in text
    assert "- ff_hot_low: the startup run at tramp=1e-06 failed (did not converge" in text
    assert ("- ff_hot_low: the bias testbench misses: PMOS source headroom outside 0.45 V "
            "+/- 60 mV; block current above the 70 uA bias budget.") in text
    assert "Of 4 runs, 3 gave their figures and 1 failed, and 2 were not made." in text
    assert "commit abc1234 with uncommitted changes in spice/bias.spice" in text
    assert "2026-01-02" in text
    assert "signed off at 2 corners (tt, ss_hot)" in text


def test_cell_gives_each_condition_unless_they_agree():
    runs = [crossings.Run("ff_hot_low", "loop", at, values={"phase_margin": [value],
                                                           "unity_crossings": [1.0]})
            for at, value in (("vout=0.3", 76.56), ("vout=1.65", 59.2), ("vout=2.5", 75.11))]
    runs[1].missed = ["phase_margin"]
    assert crossings.whole_cell(runs, LOOP_ROWS[0]) == "76.6 / **59.2 miss** / 75.1"
    assert crossings.whole_cell(runs, LOOP_ROWS[1]) == "1"
    assert crossings.whole_cell(runs[:2] + [None], LOOP_ROWS[1]) == "1 / 1 / **not run**"


def test_table_of_runs_never_made_says_so():
    text = table([])
    assert "- **failed**" not in text
    assert "     - **not run**" in text
    assert "Of 0 runs, 0 gave their figures and 0 failed, and 6 were not made." in text
    assert "- ff_hot_low: the loop run at vout=0.3 was not made." in text
    assert "Every run gave its figures" not in text
    assert "none recorded" in text
    assert "none from an extracted layout" not in text


# MAIN

def test_main_writes_the_table_then_fails(project_tree, monkeypatch):
    root = project_tree
    (root / "benches").mkdir()
    (root / "signoff" / "base.toml").write_text(
        '[[spec]]\nname = "headroom"\nfigure = "op.margin_mv"\nmin = 50\nunit = "mV"\n')
    (root / crossings.CONFIG).write_text(
        'include = "signoff/base.toml"\n[[corner]]\nname = "ff_hot_low"\nprocess = "ff"\n'
        'vdd = 3.0\ntemp = 85\n')
    monkeypatch.setattr(crossings, "ROOT", root)
    monkeypatch.setattr(crossings, "build_tables", lambda corners, jobs: None)
    monkeypatch.setattr(crossings, "source_state", lambda: ("abc1234", []))

    def simulate(run, rows):
        if run.bench not in crossings.BLOCKS:
            stdout = OP_MISSED.replace("op ff_hot_low: margin_mv=-20.3",
                                       "op ff_hot_low: ngspice: Timestep too small")
            stdout = stdout.replace("missed on the schematic", "not measured")
            crossings.read_whole(run, rows, stdout, "", HEADER, 1)
        else:
            crossings.read_block(run, "", "", "", 1)

    monkeypatch.setattr(crossings, "simulate", simulate)
    assert crossings.main(["--jobs", "1"]) == 1
    text = (root / crossings.DOC).read_text()
    assert "- ff_hot_low: the op run failed (did not converge" in text
    assert "Of 4 runs, 0 gave their figures and 4 failed." in text
    assert "- ff_hot_low: the pdctl run failed (no failure count in the log (exit 1))." in text


def test_main_refuses_more_jobs():
    with pytest.raises(SystemExit):
        crossings.main(["--jobs", "4"])


# NETLIST NOTE
@pytest.mark.parametrize("sources, expected", [
    (["Schematic of pdctl, bias, core, divider"], "none from a layout"),
    (["Schematic of pdctl, bias, divider"], "core is therefore extracted"),
    (["Schematic of pdctl, bias, divider", "Schematic of pdctl, bias, core, divider"], "Some"),
    (["Configured netlists"], "every block is therefore extracted"),
    (["Configured netlists", "Schematic of bias"], "core is therefore extracted"),
])
def test_netlist_note(sources, expected):
    runs = [crossings.Run(corner="tt", bench="function", source=source) for source in sources]
    runs.append(crossings.Run(corner="tt", bench="block_bias", source="Schematic of bias"))
    assert expected in crossings.netlist_note(runs)


def test_netlist_note_without_whole_runs():
    runs = [crossings.Run(corner="tt", bench="block_bias", source="Schematic of bias")]
    assert crossings.netlist_note(runs).startswith("No whole-circuit run")
