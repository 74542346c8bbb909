import numpy as np
import pytest

import post_chop_settle
from post import run

TAU = 20e-9
TOGGLES = [1e-6, 2e-6]
ENDS = [2e-6, 3e-6]


def write_run(folder, steps, levels=(1.65, 1.65), tolerance=80e-6):
    """A record that starts at 1.65 V and moves by each step at its toggle."""
    time = np.linspace(0.0, 3e-6, 30001)
    out = np.full_like(time, 1.65)
    for toggle, step in zip(TOGGLES, steps):
        after = time > toggle
        out[after] += step * (1 - np.exp(-(time[after] - toggle) / TAU))
    lines = ["time v(out)"] + [f"{t:.9e} {v:.9e}" for t, v in zip(time, out)]
    (folder / "chop_settle.txt").write_text("\n".join(lines) + "\n")
    (folder / "chop_settle.par").write_text(
        "toggles = " + " ".join(map(str, TOGGLES)) + "\n"
        "ends = " + " ".join(map(str, ENDS)) + "\n"
        "levels = " + " ".join(map(str, levels)) + "\n"
        "window = 200e-9\n"
        f"tolerance = {tolerance}\n")


def figures(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = run(post_chop_settle.main, [])
    out = capsys.readouterr().out.splitlines()
    return code, dict(line.split(" = ") for line in out if not line.startswith("*"))


def test_exponential_steps(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [10e-3, -10e-3])
    code, found = figures(tmp_path, monkeypatch, capsys)
    assert code == 0
    # 10 mV settled to 80 uV: tau times ln(125)
    assert float(found["ts_ns"]) == pytest.approx(TAU * np.log(10e-3 / 80e-6) * 1e9, rel=1e-3)


def test_larger_step_sets_the_figure(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [2e-3, -20e-3])
    code, found = figures(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert float(found["ts_ns"]) == pytest.approx(TAU * np.log(20e-3 / 80e-6) * 1e9, rel=1e-3)


def test_step_inside_the_band_settles_at_once(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [50e-6, -50e-6])
    code, found = figures(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert float(found["ts_ns"]) == 0.0


@pytest.mark.parametrize("levels", [(1.65, 1.2), (0.3, 0.3)])
def test_output_away_from_its_level_fails(tmp_path, monkeypatch, capsys, levels):
    write_run(tmp_path, [10e-3, -10e-3], levels=levels)
    code, _ = figures(tmp_path, monkeypatch, capsys)
    assert code == 1


def test_unsettled_step_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [10e-3, -10e-3])
    text = (tmp_path / "chop_settle.txt").read_text().splitlines()
    # a ramp over the last 300 ns of the first step
    time = np.array([float(line.split()[0]) for line in text[1:]])
    out = np.array([float(line.split()[1]) for line in text[1:]])
    ramp = (time > 1.7e-6) & (time <= 2e-6)
    out[ramp] += (time[ramp] - 1.7e-6) * 1e3
    lines = [text[0]] + [f"{t:.9e} {v:.9e}" for t, v in zip(time, out)]
    (tmp_path / "chop_settle.txt").write_text("\n".join(lines) + "\n")
    code, _ = figures(tmp_path, monkeypatch, capsys)
    assert code == 1


@pytest.mark.parametrize("par", [
    "toggles = 1e-6\nends = 2e-6 3e-6\nlevels = 1.65 1.65\nwindow = 2e-7\ntolerance = 8e-5\n",
    "toggles = 1e-6 2e-6\nends = 2e-6 3e-6\nlevels = 1.65 1.65\nwindow = 2e-7\n",
    "toggles = 1e-6 2e-6\nends = 2e-6 3e-6\nlevels = 1.65 1.65\nwindow = 2e-7 3e-7\n"
    "tolerance = 8e-5\n",
    "toggles = 1e-6 2e-6\nends = 2e-6 3e-6\nlevels = 1.65 x\nwindow = 2e-7\ntolerance = 8e-5\n",
])
def test_malformed_parameters_fail(tmp_path, monkeypatch, capsys, par):
    write_run(tmp_path, [10e-3, -10e-3])
    (tmp_path / "chop_settle.par").write_text(par)
    code, _ = figures(tmp_path, monkeypatch, capsys)
    assert code == 1
