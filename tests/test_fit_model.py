import shutil
import subprocess

import numpy as np
import pytest

import fit_model
import make_cases
from conftest import ROOT
from fit_model import (BETA, SAMPLING, fit, fit_capacitance, fit_creep, fit_loop, fit_noise,
                       fit_slew, fit_source, main)

FREQUENCY = np.logspace(0, np.log10(3e9), 191)

# KNOWN LOOP
GAIN = 5e4  # open-loop DC gain
POLE = 800.0  # Hz
PAIR = 90e6  # Hz
DAMPING = 0.7

# KNOWN LARGE SIGNAL
SLEW_UP = 45e6  # V/s
SLEW_DOWN = 90e6  # V/s
CREEP = 0.006
TCREEP = 80e-9  # s
LINEAR = {"gain": GAIN, "fpole": POLE, "fpair": PAIR, "damping": DAMPING}

# KNOWN OUTPUT STAGE
SOURCE = 2.4e-3  # A at out = 0
RSOURCE = 2e3  # ohm
RDIVIDER = 5.3e3  # ohm
COUT = 5e-12  # F


def loop(gain=GAIN, pole=POLE, pair=PAIR, damping=DAMPING, tzero=0.0):
    s = 2j * np.pi * FREQUENCY
    wn = 2 * np.pi * pair
    return (BETA * gain * (1 + s * tzero)
            / ((1 + s / (2 * np.pi * pole)) * (1 + 2 * damping * s / wn + (s / wn) ** 2)))


# LOOP FIT

def test_two_pole_pair_is_recovered():
    values, crossover, error = fit_loop(FREQUENCY, loop())
    assert error < 1e-3
    assert values["gain"] == pytest.approx(GAIN, rel=1e-3)
    assert values["fpole"] == pytest.approx(POLE, rel=1e-3)
    assert values["fpair"] == pytest.approx(PAIR, rel=1e-2)
    assert values["damping"] == pytest.approx(DAMPING, rel=1e-2)
    assert abs(values["tzero"]) * 2 * np.pi * PAIR < 1e-2
    assert crossover == pytest.approx(GAIN * BETA * POLE, rel=0.2)


def test_half_gain_halves_the_fitted_gain():
    full, _, _ = fit_loop(FREQUENCY, loop())
    half, _, _ = fit_loop(FREQUENCY, loop(gain=GAIN / 2))
    assert half["gain"] == pytest.approx(full["gain"] / 2, rel=1e-3)


@pytest.mark.parametrize("tzero", [1.2e-9, -1.2e-9])
def test_zero_keeps_its_sign(tzero):
    values, _, error = fit_loop(FREQUENCY, loop(tzero=tzero))
    assert error < 1e-3
    assert values["tzero"] == pytest.approx(tzero, rel=0.02)
    assert values["fpair"] == pytest.approx(PAIR, rel=0.02)


def test_inverted_loop_gain_fails():
    with pytest.raises(ValueError, match="sign of T"):
        fit_loop(FREQUENCY, -loop())


# SLEW AND CREEP

def step_record(slew_up=SLEW_UP, slew_down=SLEW_DOWN, creep=CREEP, tcreep=TCREEP):
    """The step bench's record from a tanh-limited integrator seen through the pair's delay,
    with a slow input error of share creep that follows rising errors through tcreep."""
    gbw = GAIN * POLE * 2 * np.pi
    delay = 2 * DAMPING / (2 * np.pi * PAIR)
    step = 0.1e-9
    time = np.arange(0.0, fit_model.STEP_EDGES[-1], step)
    inp = fit_model._step_input(time)
    level, slow = 0.8, 0.0
    levels, out = np.full_like(time, 0.8), np.full_like(time, 0.8)
    lag = int(round(delay / step))
    for index in range(len(time)):
        out[index] = levels[index - lag] if index >= lag else 0.8
        error = inp[index] - BETA * out[index]
        slow += step / tcreep * ((creep * error if error > 0 else 0.0) - slow)
        linear = gbw * (error + slow)
        limit = slew_up if linear > 0 else slew_down
        level += step * limit * np.tanh(linear / limit)
        levels[index] = level
    return time[::5], out[::5]


def fastest_rise(time, out):
    """Mean of the rising steps' fastest slopes in a step record."""
    slope = np.gradient(out, time)
    edges, inputs = fit_model.STEP_EDGES, fit_model.STEP_INPUTS
    return np.mean([slope[(time > start) & (time < stop)].max()
                    for start, stop, before, after in zip(edges[:-1], edges[1:], inputs[:-1], inputs[1:])
                    if after > before])


def test_slew_limits():
    time, out = step_record(creep=0.0)
    up, down = fit_slew(time, out, LINEAR)
    assert up == pytest.approx(fastest_rise(time, out), rel=1e-9)
    assert up < SLEW_UP
    assert down == pytest.approx(SLEW_DOWN, rel=0.05)


def test_creep_from_the_rising_tails():
    time, out = step_record()
    share, tcreep = fit_creep(time, out)
    assert tcreep == pytest.approx(TCREEP, rel=0.1)
    assert share == pytest.approx(CREEP, rel=0.2)


def test_unsettled_steps_give_no_creep_and_no_error():
    time, out = step_record(creep=0.0)
    drift = np.zeros_like(out)
    for edge, stop in zip(fit_model.STEP_EDGES[:-1], fit_model.STEP_EDGES[1:]):
        inside = (time > edge) & (time <= stop)
        drift[inside] = 2e-3 * (time[inside] - edge) / (stop - edge)
    share, _ = fit_creep(time, out + drift)
    assert share == 0.0


def test_steps_without_tails_have_no_creep():
    time, out = step_record(creep=0.0)
    share, _ = fit_creep(time, out)
    assert share == 0.0


# OUTPUT STAGE

def kick_record(source=SOURCE, rsource=RSOURCE, rdivider=RDIVIDER, cout=COUT):
    """High kick: out shares its charge with the sampling capacitor at 0.3 V, recovers
    current limited into both capacitors, then approaches 2.5 V with 10 ns."""
    connect, stop = fit_model.KICK_HIGH
    time = np.arange(0.0, stop + 1e-9, 0.5e-9)
    out = np.full_like(time, 2.5)
    level = (cout * 2.5 + SAMPLING * 0.3) / (cout + SAMPLING)
    for index in np.flatnonzero(time > connect):
        if level < 2.45:
            current = source - level / rsource - level / rdivider
            level += current / (SAMPLING + cout) * 0.5e-9
            crossed = index
        else:
            level = 2.5 - 0.05 * np.exp(-(time[index] - time[crossed]) / 10e-9)
        out[index] = level
    return time, out


def test_known_output_resistance_and_load():
    values = fit_source(kick_record(), RDIVIDER, COUT)
    assert values["source"] == pytest.approx(SOURCE, rel=0.05)
    assert values["rsource"] == pytest.approx(RSOURCE, rel=0.1)


def test_doubled_source_current_is_seen():
    values = fit_source(kick_record(source=2 * SOURCE), RDIVIDER, COUT)
    assert values["source"] == pytest.approx(2 * SOURCE, rel=0.05)


@pytest.mark.parametrize("cout", [COUT, 2 * COUT])
def test_output_capacitance_from_charge_sharing(cout):
    assert fit_capacitance(kick_record(cout=cout)) == pytest.approx(cout, rel=0.02)


def test_kick_without_charge_sharing_fails():
    time, out = kick_record()
    with pytest.raises(ValueError, match="no charge sharing"):
        fit_capacitance((time, np.full_like(out, 2.5)))


# NOISE

def test_noise_without_the_divider(tmp_path):
    path = tmp_path / "noise.raw"
    make_cases.write_raw(path, make_cases.noise_variables(np.logspace(1, 7, 61)))
    values, _ = fit_noise(path, exclude=("*xdiv*", "rs"))
    white = make_cases.AMPLIFIER_WHITE ** 2
    assert values["white"] == pytest.approx(white, rel=0.01)
    assert values["flicker"] == pytest.approx(white * make_cases.CORNER, rel=0.01)


# WHOLE FIT

def write_inputs(folder):
    make_cases.write_vectors(folder / "loop.txt", "frequency", FREQUENCY,
                             {"t": loop(tzero=0.8e-9)})
    (folder / "operating.par").write_text(
        "idd = 1.7e-3\nidivider = 3.1e-4\nout = 1.65\n"
        "in_low = 0.125\nin_high = 0.575\nout_low = 0.4982\nout_high = 2.2962\n")

    time, out = step_record()
    make_cases.write_vectors(folder / "steps.txt", "time", time, {"v(out)": out})

    time, out = kick_record()
    low_connect, low_stop = fit_model.KICK_LOW
    fine = np.arange(time[-1] + 0.5e-9, low_stop + 1e-9, 0.5e-9)
    tail = np.where(fine > low_connect,
                    0.3 + 1.0 * np.exp(-np.maximum(fine - low_connect, 0) / 3e-9), 0.3)
    time, out = np.concatenate([time, fine]), np.concatenate([out, tail])
    make_cases.write_vectors(folder / "kick.txt", "time", time,
                             {"v(out)": out, "v(inp)": out / 4})

    variables = [(name.replace("xdiv.", "xdivider."), values)
                 for name, values in make_cases.noise_variables(np.logspace(1, 7, 61))]
    make_cases.write_raw(folder / "noise.raw", variables)
    (folder / "closed.txt").write_text(" frequency gain\n 1.0e+04 1.2e+01\n")


def test_closed_loop_record_changes_nothing(tmp_path):
    write_inputs(tmp_path)
    first, _ = fit(tmp_path)
    (tmp_path / "closed.txt").write_text(" frequency gain\n 1.0e+04 6.0e+00\n 1.0e+08 0.0e+00\n")
    second, _ = fit(tmp_path)
    assert first == second
    (tmp_path / "closed.txt").unlink()
    third, _ = fit(tmp_path)
    assert first == third


def test_full_scale_record_changes_nothing(tmp_path):
    write_inputs(tmp_path)
    first, _ = fit(tmp_path)
    time = np.arange(0.0, 1.1e-6, 0.5e-9)
    out = np.where((time > 0.1e-6) & (time < 0.6e-6), 2.5, 0.3)
    make_cases.write_vectors(tmp_path / "fullscale.txt", "time", time, {"v(out)": out})
    second, _ = fit(tmp_path)
    assert first == second
    make_cases.write_vectors(tmp_path / "fullscale.txt", "time", time,
                             {"v(out)": 0.3 + 0.5 * (out - 0.3) + 1e-3 * np.sin(time / 1e-8)})
    third, _ = fit(tmp_path)
    assert first == third
    (tmp_path / "fullscale.txt").unlink()
    fourth, _ = fit(tmp_path)
    assert first == fourth


def test_whole_fit_reads_known_values(tmp_path):
    write_inputs(tmp_path)
    parameters, _ = fit(tmp_path)
    assert parameters.gain == pytest.approx(GAIN, rel=1e-2)
    assert parameters.tzero == pytest.approx(0.8e-9, rel=0.05)
    time, out = step_record()
    assert parameters.slew_up == pytest.approx(fastest_rise(time, out), rel=0.02)
    assert parameters.slew_down == pytest.approx(SLEW_DOWN, rel=0.05)
    assert parameters.creep == pytest.approx(CREEP, rel=0.2)
    assert parameters.tcreep == pytest.approx(TCREEP, rel=0.1)
    assert parameters.quiescent == pytest.approx(1.7e-3, rel=1e-6)
    gain = (2.2962 - 0.4982) / 0.45
    assert parameters.vos == pytest.approx(0.125 - 0.4982 / gain, abs=1e-9)
    assert parameters.vos > 0
    assert parameters.white == pytest.approx(make_cases.AMPLIFIER_WHITE ** 2, rel=0.01)
    assert parameters.cout == pytest.approx(COUT, rel=0.02)
    assert parameters.source == pytest.approx(SOURCE, rel=0.05)
    card = parameters.model_card()
    assert card.startswith(".model amplifier cesdriveamp gain=")


# BAD INPUT

@pytest.mark.parametrize("name", ["loop.txt", "operating.par", "steps.txt", "kick.txt", "noise.raw"])
def test_missing_input_fails(tmp_path, capsys, name):
    write_inputs(tmp_path)
    (tmp_path / name).unlink()
    assert main([str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
    assert not (tmp_path / "model.param").exists()


@pytest.mark.parametrize("name, text, message", [
    ("operating.par", "idd = 1.7e-3\nidivider = abc\n", "not a number"),
    ("operating.par", "idd = 1.7e-3\n", "no idivider"),
    ("operating.par", "idd = 1.7e-3\nidivider = 3.1e-4\nout = 1.65\nin_low = 0.125\n"
                      "in_high = 0.575\nout_low = 0.4982\nout_high = 1.2\n", "expected about 4"),
    ("loop.txt", " frequency t t\n 1.0e+00 garbled 0.0e+00\n", "not a number"),
    ("steps.txt", " time v(out)\n 0.00000000e+00 8.0000000e-01\n 1.00000000e-09 8.00\n",
     "cut short"),
])
def test_garbled_input_fails(tmp_path, capsys, name, text, message):
    write_inputs(tmp_path)
    (tmp_path / name).write_text(text)
    assert main([str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


# COMPILED MODEL

SUPPLY_DECK = """* class-A supply of the model into the divider's 5.33 kohm
.model amplifier cesdriveamp gain=5e4 fpole=800 fpair=90e6 damping=0.7 slew_up=45e6
+ slew_down=90e6 source=2.4e-3 rsource=2e3 sink=6e-3 cout=5e-12 quiescent=1.7e-3
Vdd vdd 0 3.3
Vin inp 0 0.4125
N1 inp fb out vdd 0 amplifier
Rf out fb 4k
Rg fb 0 1.333k
.control
pre_osdi {osdi}
dc Vin 0.075 0.6251 0.1375
let idd = -i(Vdd)
print out idd
.endc
.end
"""


def test_supply_stays_at_the_standing_current(tmp_path):
    osdi = tmp_path / "cesdriveamp.osdi"
    build = subprocess.run(["openvaf", str(ROOT / "model" / "cesdriveamp.va"), "-o", str(osdi)],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr
    (tmp_path / "supply.sp").write_text(SUPPLY_DECK.format(osdi=osdi))
    run = subprocess.run(["ngspice", "-b", "supply.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    rows = [line.split() for line in run.stdout.splitlines()]
    table = [(float(row[2]), float(row[3])) for row in rows
             if len(row) == 4 and row[0].isdigit()]
    assert len(table) == 5
    assert table[0][0] == pytest.approx(0.3, abs=0.01)
    assert table[-1][0] == pytest.approx(2.5, abs=0.01)
    for out, supply in table:
        assert supply == pytest.approx(1.7e-3, rel=1e-3), f"out {out} V"
