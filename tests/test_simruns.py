import dataclasses
import datetime
import subprocess

import pytest

import simruns
from conftest import NETLISTS


@dataclasses.dataclass
class Run:
    corner: str = "tt"
    problem: str = ""

    def fail(self, reason):
        self.problem = self.problem or reason


def refuse_exits(text):
    return f"bench says: {text}" if "exit code" in text else ""


# SIGNOFF SIM OUTPUT

def test_stdout_gives_verdicts_and_netlists():
    stdout = "\n".join([
        "ground tt: rej_db=45.873",
        "",
        "row ground_rejection, met on the schematic: 45.873 dB (at least 30) at tt",
        NETLISTS,
    ])
    run = Run()
    verdicts, netlists = simruns.read_stdout(run, "ground", stdout, "", refuse_exits)
    assert run.problem == ""
    assert verdicts == {"ground_rejection": ("met on the schematic",
                                             "45.873 dB (at least 30) at tt")}
    assert netlists == "Schematic of pdctl, bias, core, divider"


def test_bench_line_goes_to_the_judge():
    run = Run()
    simruns.read_stdout(run, "ground", "ground tt: ngspice: exit code 1", "", refuse_exits)
    assert run.problem == "bench says: ngspice: exit code 1"


def test_line_of_another_corner_or_bench_fails():
    for line in ["ground ss_hot: rej_db=45.873", "loop tt: pm_deg=76.1"]:
        run = Run()
        simruns.read_stdout(run, "ground", line, "", refuse_exits)
        assert run.problem == f"unparsed line: {line}"


def test_stderr_fails():
    run = Run()
    simruns.read_stdout(run, "ground", NETLISTS, "\nKilled\n", refuse_exits)
    assert run.problem == "unparsed line on stderr: Killed"


@pytest.mark.parametrize("text, value", [("1e-3", 1e-3), ("-20.3", -20.3), ("nan", None),
                                         ("inf", None), ("", None), (None, None),
                                         ("45.8 dB", None)])
def test_number_or_none(text, value):
    assert simruns.number_or_none(text) == value


def test_aborted_log_fails_the_run(tmp_path):
    folder = tmp_path / "run" / "spec" / "loop"
    (folder / "tt_vout_0.3").mkdir(parents=True)
    (folder / "tt_vout_0.3" / "run.log").write_text("Note: Simulation executed\n")
    (folder / "tt_vout_2.5").mkdir()
    (folder / "tt_vout_2.5" / "run.log").write_text(
        "doAnalyses: TRAN:  Timestep too small; time = 4.1e-05\n")
    run = Run()
    simruns.check_logs(run, tmp_path, "run")
    assert run.problem == ("did not converge: doAnalyses in "
                           "run/spec/loop/tt_vout_2.5/run.log")


@pytest.mark.parametrize("pattern, problem", [
    (simruns.ABORTED, "did not converge: source stepping failed in run/spec/loop/tt/run.log"),
    (simruns.RAN_AWAY, ""),
])
def test_transient_operating_point_passes_only_where_the_deck_guards_it(tmp_path, pattern, problem):
    folder = tmp_path / "run" / "spec" / "loop" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n"
                                    "Note: Transient op finished successfully\nout_dc = 1.65\n")
    run = Run()
    simruns.check_logs(run, tmp_path, "run", pattern)
    assert run.problem == problem


def test_a_stalled_run_fails_under_either_pattern(tmp_path):
    folder = tmp_path / "run" / "spec" / "loop" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 4.1e-05\n")
    run = Run()
    simruns.check_logs(run, tmp_path, "run", simruns.RAN_AWAY)
    assert run.problem.startswith("did not converge")


# CONFIGURATION

def test_included_tables_come_first(tmp_path):
    (tmp_path / "a.toml").write_text('name = "a"\n')
    (tmp_path / "b.toml").write_text('name = "b"\ninclude = ["a.toml"]\n')
    (tmp_path / "c.toml").write_text('name = "c"\ninclude = "b.toml"\n')
    assert [table["name"] for table in simruns.load(tmp_path, "c.toml")] == ["a", "b", "c"]


def test_limit_gives_both_bounds():
    row = {"min": 0.3, "max": 2.5, "unit": "V"}
    assert simruns.limit(row) == "at least 0.3 V, at most 2.5 V"
    assert simruns.limit({"max": 1}) == "at most 1"


# RUNS

def test_jobs_and_tools_are_checked(monkeypatch):
    monkeypatch.setattr(simruns.shutil, "which",
                        lambda tool: None if tool == "ngspice" else f"/usr/bin/{tool}")
    with pytest.raises(SystemExit, match="2"):
        simruns.options("runs", ["--jobs", "0"])
    with pytest.raises(SystemExit, match="ngspice is not on the PATH"):
        simruns.options("runs", ["--jobs", "2"])


def test_crash_marks_its_run_and_the_others_go_on(capsys):
    runs = [Run("tt"), Run("ss_hot"), Run("ff_cold")]

    def work(run):
        if run.corner == "ss_hot":
            raise RuntimeError("no values.csv")

    simruns.run_all(runs, 2, work, lambda run: f"{run.corner}: {run.problem or 'done'}")
    assert [run.problem for run in runs] == ["", "RuntimeError: no values.csv", ""]
    printed = sorted(capsys.readouterr().out.splitlines())
    assert printed == ["ff_cold: done", "ss_hot: RuntimeError: no values.csv", "tt: done"]


def test_source_state_lists_changed_inputs_only(tmp_path):
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    for name in ["spice/core.spice", "benches/loop.sp", "python/crossings.py", "doc/notes.rst"]:
        (tmp_path / name).parent.mkdir(exist_ok=True)
        (tmp_path / name).write_text("*\n")
    subprocess.run(["git", "add", "."], cwd=tmp_path, check=True)
    commit, changed = simruns.source_state(tmp_path, skip=("python/crossings.py",))
    assert commit == "unknown"
    assert changed == ["benches/loop.sp", "spice/core.spice"]


# DOCUMENT

def test_made_names_the_commit_and_its_changes():
    started = datetime.datetime(2026, 1, 2)
    assert simruns.made(started, 330.0, 3, ("abc1234", [])) == (
        "The runs were made on 2026-01-02 from commit abc1234, and took 5.5 minutes with 3 "
        "simulations at once, each on one thread.")
    assert "abc1234 with uncommitted changes in spice/bias.spice, benches/op.sp," in \
        simruns.made(started, 60.0, 1, ("abc1234", ["spice/bias.spice", "benches/op.sp"]))


def test_list_table_marks_empty_cells():
    assert simruns.list_table(["Corner", "Misses"], [["tt", ""]]) == [
        ".. list-table::", "   :header-rows: 1", "",
        "   * - Corner", "     - Misses", "   * - tt", "     -  ", ""]
