import numpy as np
import pytest

from make_cases import (AMPLIFIER_WHITE, CORNER, DIVIDER, GAIN, SOURCE, SWITCH, thermal)
from noise import interpolate, read_noise, readout
from spicedata import SpiceDataError

THERMAL = ["n.xdiv.xrf.*", "n.xdiv.xsw.*"]


def amplifier_input(frequency):
    return AMPLIFIER_WHITE ** 2 * (1 + CORNER / frequency)


# SYNTHETIC AMPLIFIER

def test_input_referred_without_source(cases):
    data = read_noise(cases / "noise_good" / "noise.raw")
    result = readout(data, 100e3, exclude=["rs"], thermal=THERMAL)
    flicker = 1e-18 * 1e3 / 100e3 / GAIN ** 2
    expected = thermal(DIVIDER) + thermal(SWITCH) + amplifier_input(100e3) + flicker
    assert result.input_density == pytest.approx(np.sqrt(expected), rel=1e-9)
    assert result.gain == pytest.approx(GAIN, rel=1e-9)
    assert result.devices["rs"] == pytest.approx(np.sqrt(thermal(SOURCE)) * GAIN, rel=1e-9)
    assert set(result.devices) == {"rs", "n.xamp.xm1.nsg13_hv_nmos", "n.xdiv.xrf.nr1",
                                   "n.xdiv.xsw.nsg13_hv_nmos"}


def test_source_is_counted_unless_excluded(cases):
    data = read_noise(cases / "noise_good" / "noise.raw")
    with_source = readout(data, 100e3).input_density
    without = readout(data, 100e3, exclude=["rs"]).input_density
    assert with_source ** 2 - without ** 2 == pytest.approx(thermal(SOURCE), rel=1e-6)


def test_duplicate_terms_are_kept(cases):
    data = read_noise(cases / "noise_good" / "noise.raw")
    terms = [name for name, _ in data.terms["n.xamp.xm1.nsg13_hv_nmos"]]
    assert terms.count("flicker") == 2
    assert "body thermal noise" in [name for name, _ in data.terms["n.xdiv.xrf.nr1"]]


def test_log_log_interpolation():
    frequency = np.logspace(3, 7, 5)
    assert interpolate(frequency, 1e-16 / frequency, 3e4) == pytest.approx(1e-16 / 3e4, rel=1e-12)
    assert interpolate(frequency, 1e-16 / frequency ** 2, 2e6) == pytest.approx(
        1e-16 / 4e12, rel=1e-12)
    assert interpolate(frequency, np.zeros(5), 5e5) == 0
    with pytest.raises(ValueError, match="outside the sweep"):
        interpolate(frequency, 1e-16 / frequency, 2e7)


# NGSPICE OUTPUT

def test_ngspice_probe_source_resistor(cases):
    data = read_noise(cases / "ngspice" / "noise_probe.raw")
    result = readout(data, 100e3, exclude=["rs"], thermal=["n.xr1.*", "n.xsw.*", "rl"])
    assert result.devices["rs"] == pytest.approx(np.sqrt(thermal(SOURCE)) * result.gain, rel=1e-3)
    total = readout(data, 100e3).input_density
    assert total ** 2 - result.input_density ** 2 == pytest.approx(thermal(SOURCE), rel=1e-3)
    body = dict(data.terms["n.xr1.nr1"])["body thermal noise"]
    assert np.all(body > 0)
    assert len(data.devices) == 5


# FAILURES

@pytest.mark.parametrize("case, message", [
    ("noise_negative", "negative"),
    ("noise_unsquared", "sqrnoise"),
    ("noise_no_devices", "points-per-summary"),
    ("noise_missing_device", "differ from their total"),
])
def test_bad_noise_files_fail(cases, case, message):
    with pytest.raises(ValueError, match=message):
        read_noise(cases / case / "noise.raw")


def test_silent_switch_fails_only_when_checked(cases):
    data = read_noise(cases / "noise_silent_switch" / "noise.raw")
    readout(data, 100e3, exclude=["rs"])
    with pytest.raises(ValueError, match="makes no noise"):
        readout(data, 100e3, exclude=["rs"], thermal=THERMAL)


def test_unknown_pattern_fails(cases):
    data = read_noise(cases / "noise_good" / "noise.raw")
    with pytest.raises(ValueError, match="no device matches"):
        readout(data, 100e3, thermal=["n.xdiv.xrg.*"])
    with pytest.raises(ValueError, match="no device matches"):
        readout(data, 100e3, exclude=["rsource"])


def test_excluding_everything_fails(cases):
    data = read_noise(cases / "noise_good" / "noise.raw")
    with pytest.raises(ValueError, match="all of the output noise"):
        readout(data, 100e3, exclude=["*"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpiceDataError, match="missing"):
        read_noise(tmp_path / "noise.raw")
