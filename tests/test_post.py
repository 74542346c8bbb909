import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

import post_loop
import post_noise
import post_settle
from make_cases import (AMPLIFIER_WHITE, CORNER, DIVIDER, FAST_TAU, SLOW_TAU, SWITCH,
                        TOLERANCE, thermal)
from conftest import ROOT
from post import run
from test_loopgain import two_pole_exact

FIGURE = re.compile(r"^(\w+) = (\S+)$")
SCRIPTS = {"loop": post_loop, "settle": post_settle, "noise": post_noise}


def call(script, folder, monkeypatch, capsys, argv=()):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = run(SCRIPTS[script].main, list(argv))
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        if line.startswith("*"):
            continue
        match = FIGURE.match(line)
        assert match, f"unparsed line {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return code, figures, err


# LOOP

def test_loop_two_pole(cases, monkeypatch, capsys):
    code, figures, _ = call("loop", cases / "loop_two_pole", monkeypatch, capsys)
    fc, pm = two_pole_exact(1e4)
    assert code == 0
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.02)
    assert figures["fc_mhz"] == pytest.approx(fc / 1e6, rel=5e-4)
    assert figures["crossings"] == 1
    assert "gm_db" not in figures and "peak_db" not in figures


def test_loop_half_gain(cases, monkeypatch, capsys):
    _, full, _ = call("loop", cases / "loop_two_pole", monkeypatch, capsys)
    _, half, _ = call("loop", cases / "loop_half_gain", monkeypatch, capsys)
    assert half["pm_deg"] - full["pm_deg"] == pytest.approx(
        two_pole_exact(5e3)[1] - two_pole_exact(1e4)[1], abs=0.03)


def test_loop_resonant(cases, monkeypatch, capsys):
    code, figures, _ = call("loop", cases / "loop_resonant", monkeypatch, capsys)
    assert code == 0
    assert figures["crossings"] == 3
    assert figures["pm_deg"] < 0 and figures["gm_db"] < 0


def test_loop_ngspice_probe(cases, monkeypatch, capsys, tmp_path):
    shutil.copy(cases / "ngspice" / "probe_loop.txt", tmp_path / "loop.txt")
    code, figures, _ = call("loop", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["pm_deg"] == pytest.approx(two_pole_exact(1e4)[1], abs=0.02)


@pytest.mark.parametrize("name", ["empty.txt", "no_header.txt", "truncated_row.txt",
                                  "short_row.txt", "truncated_end.txt", "word.txt", "nan.txt",
                                  "inf.txt", "backwards.txt", "few_points.txt",
                                  "wrong_header.txt", "blank_line.txt"])
def test_loop_garbled_fails(cases, monkeypatch, capsys, tmp_path, name):
    shutil.copy(cases / "garbled" / name, tmp_path / "loop.txt")
    code, figures, err = call("loop", tmp_path, monkeypatch, capsys)
    assert code == 1 and figures == {} and err


def test_loop_inverted_and_missing_fail(cases, monkeypatch, capsys, tmp_path):
    code, figures, err = call("loop", cases / "loop_inverted", monkeypatch, capsys)
    assert code == 1 and figures == {} and "sign" in err
    code, figures, err = call("loop", tmp_path, monkeypatch, capsys)
    assert code == 1 and figures == {} and "missing" in err


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert run(post_loop.main, []) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# SETTLE

@pytest.mark.parametrize("case, rise, fall", [
    ("settle_slow_rise", SLOW_TAU, FAST_TAU),
    ("settle_slow_fall", FAST_TAU, SLOW_TAU),
])
def test_settle_worst_of_both(cases, monkeypatch, capsys, case, rise, fall):
    code, figures, _ = call("settle", cases / case, monkeypatch, capsys)
    steps = np.log(1.0 / TOLERANCE)
    assert code == 0
    assert figures["ts_rise_ns"] == pytest.approx(rise * steps * 1e9, abs=0.05)
    assert figures["ts_fall_ns"] == pytest.approx(fall * steps * 1e9, abs=0.05)
    assert figures["ts_ns"] == max(figures["ts_rise_ns"], figures["ts_fall_ns"])
    assert figures["ts_ns"] == pytest.approx(SLOW_TAU * steps * 1e9, abs=0.05)
    assert figures["tail_rise_ns"] == pytest.approx(rise * 1e9, rel=1e-3)
    assert figures["tail_fall_ns"] == pytest.approx(fall * 1e9, rel=1e-3)


@pytest.mark.parametrize("levels, rise, fall", [
    ("expected_high = 1.8\nexpected_low = 0.8\n", False, False),
    ("expected_high = 1.81\nexpected_low = 0.8\n", True, False),
    ("expected_high = 1.8\nexpected_low = 0.79\n", False, True),
    ("expected_high = 1.8\n", False, False),
])
def test_settle_level_missed_takes_whole_step(cases, monkeypatch, capsys, tmp_path,
                                              levels, rise, fall):
    shutil.copy(cases / "settle_slow_rise" / "settle.txt", tmp_path)
    par = (cases / "settle_slow_rise" / "settle.par").read_text()
    (tmp_path / "settle.par").write_text(par + levels)
    code, figures, _ = call("settle", tmp_path, monkeypatch, capsys)
    _, good, _ = call("settle", cases / "settle_slow_rise", monkeypatch, capsys)
    assert code == 0
    # the record's steps: rise at 100 ns, fall at 600 ns, end at 1100 ns
    assert figures["ts_rise_ns"] == pytest.approx(500 if rise else good["ts_rise_ns"])
    assert figures["ts_fall_ns"] == pytest.approx(500 if fall else good["ts_fall_ns"])
    assert figures["ts_ns"] == max(figures["ts_rise_ns"], figures["ts_fall_ns"])


def test_settle_swapped_edges_fail(cases, monkeypatch, capsys):
    code, figures, err = call("settle", cases / "settle_swapped", monkeypatch, capsys)
    assert code == 1 and figures == {} and "does not rise" in err


@pytest.mark.parametrize("par", [
    "rise_edge = 1e-7\nfall_edge = 6e-7\nwindow = 5e-8\n",
    "rise_edge = 1e-7\nfall_edge = 6e-7\nwindow = 5e-8\ntolerance = 0.5m\n",
    "rise_edge = 1e-7\nfall_edge = 6e-7\nwindow = 5e-8\ntolerance = 5e-4\nedge = 1\n",
    "rise_edge = 1e-7\nrise_edge = 1e-7\nfall_edge = 6e-7\nwindow = 5e-8\ntolerance = 5e-4\n",
    "rise_edge = 6e-7\nfall_edge = 1e-7\nwindow = 5e-8\ntolerance = 5e-4\n",
    "rise_edge = 1e-7\nfall_edge = 6e-7\nwindow = 5e-8\ntolerance = nan\n",
    None,
])
def test_settle_bad_parameters_fail(cases, monkeypatch, capsys, tmp_path, par):
    shutil.copy(cases / "settle_slow_rise" / "settle.txt", tmp_path)
    if par is not None:
        (tmp_path / "settle.par").write_text(par)
    code, figures, err = call("settle", tmp_path, monkeypatch, capsys)
    assert code == 1 and figures == {} and err


def test_settle_truncated_record_fails(cases, monkeypatch, capsys, tmp_path):
    shutil.copy(cases / "settle_slow_rise" / "settle.par", tmp_path)
    lines = (cases / "settle_slow_rise" / "settle.txt").read_text().splitlines()
    cut = [line for line in lines[1:] if float(line.split()[0]) < 700e-9]
    (tmp_path / "settle.txt").write_text("\n".join([lines[0]] + cut) + "\n")
    code, figures, err = call("settle", tmp_path, monkeypatch, capsys)
    assert code == 1 and figures == {} and re.search("hold|outside", err)


# NOISE

def test_noise_good(cases, monkeypatch, capsys):
    code, figures, _ = call("noise", cases / "noise_good", monkeypatch, capsys,
                            ["--exclude", "rs", "--thermal", "xdiv:rppd", "xdiv:sg13_hv_nmos"])
    expected = (thermal(DIVIDER) + thermal(SWITCH) + AMPLIFIER_WHITE ** 2 * (1 + CORNER / 1e5)
                + 1e-18 * 1e-2 / 16)
    assert code == 0 and set(figures) == {"en_nv"}
    assert figures["en_nv"] == pytest.approx(np.sqrt(expected) * 1e9, rel=1e-5)


def test_noise_table_is_comment(cases, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(cases / "noise_good"))
    run(post_noise.main, ["--exclude", "rs"])
    lines = capsys.readouterr().out.splitlines()
    table = [line for line in lines if "nsg13_hv_nmos" in line or "nr1" in line]
    assert len(table) == 3 and all(line.startswith("* ") for line in table)


@pytest.mark.parametrize("case, argv", [
    ("noise_negative", ["--exclude", "rs"]),
    ("noise_unsquared", ["--exclude", "rs"]),
    ("noise_no_devices", []),
    ("noise_missing_device", ["--exclude", "rs"]),
    ("noise_silent_switch", ["--exclude", "rs", "--thermal", "xdiv:sg13_hv_nmos"]),
    ("noise_good", ["--exclude", "rs", "--frequency", "20e6"]),
    ("noise_good", ["--exclude", "rs", "--thermal", "xdivider:rppd"]),
    ("noise_good", ["--exclude", "rs", "--thermal", "xdiv"]),
])
def test_noise_bad_fails(cases, monkeypatch, capsys, case, argv):
    code, figures, err = call("noise", cases / case, monkeypatch, capsys, argv)
    assert code == 1 and figures == {} and err


# COMMAND LINE

@pytest.mark.parametrize("script, case, code", [
    ("post_loop.py", "loop_two_pole", 0),
    ("post_loop.py", "loop_inverted", 1),
    ("post_settle.py", "settle_slow_fall", 0),
    ("post_noise.py", "noise_negative", 1),
])
def test_command_line(cases, script, case, code):
    done = subprocess.run([sys.executable, str(ROOT / "python" / script)], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(cases / case), "PATH": ""},
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == code
    if code:
        assert done.stdout == "" and done.stderr.startswith(script[:-3])
    else:
        assert done.stderr == "" and FIGURE.match(done.stdout.splitlines()[-1])
