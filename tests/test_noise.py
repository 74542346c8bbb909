import numpy as np
import pytest

from make_cases import (AMPLIFIER_WHITE, CORNER, DIVIDER, GAIN, SOURCE, SWITCH, thermal)
from noise import NoiseData, interpolate, read_noise, readout, thermal_group
from spicedata import SpiceDataError

THERMAL = [("xdiv", "rppd"), ("xdiv", "sg13_hv_nmos")]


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
    result = readout(data, 100e3, exclude=["rs"])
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
    with pytest.raises(ValueError, match="make no noise"):
        readout(data, 100e3, exclude=["rs"], thermal=THERMAL)


def test_unknown_pattern_fails(cases):
    data = read_noise(cases / "noise_good" / "noise.raw")
    with pytest.raises(ValueError, match="no sg13_hv_pmos inside xdiv"):
        readout(data, 100e3, thermal=[("xdiv", "sg13_hv_pmos")])
    with pytest.raises(ValueError, match="no rppd inside xdivider"):
        readout(data, 100e3, thermal=[("xdivider", "rppd")])
    with pytest.raises(ValueError, match="unknown device kind"):
        readout(data, 100e3, thermal=[("xdiv", "nmos")])
    with pytest.raises(ValueError, match="no device matches"):
        readout(data, 100e3, exclude=["rsource"])


# THERMAL GROUPS UNDER SCHEMATIC AND EXTRACTED NAMES

@pytest.mark.parametrize("raw, block, units, dummies, fingers", [
    ("noise_schematic.raw", "xdiv", ["n.xdiv.xrf.nr1", "n.xdiv.xrg.nr1"],
     ["n.xdiv.xdummy1.nr1", "n.xdiv.xdummy2.nr1"], ["n.xdiv.xswitch.nsg13_hv_nmos"]),
    ("noise_drawn.raw", "xdrawn", ["n.xdrawn.x1.nr1", "n.xdrawn.x4.nr1"],
     ["n.xdrawn.x3.nr1", "n.xdrawn.x6.nr1"],
     ["n.xdrawn.x0.nsg13_hv_nmos", "n.xdrawn.x2.nsg13_hv_nmos", "n.xdrawn.x5.nsg13_hv_nmos"]),
])
def test_groups_skip_shorted_dummies(cases, raw, block, units, dummies, fingers):
    data = read_noise(cases / "ngspice" / raw)
    result = readout(data, 100e3, thermal=[(block, "rppd"), (block, "sg13_hv_nmos")])
    active, silent, density = result.groups[(block, "rppd")]
    assert sorted(active) == units and sorted(silent) == dummies
    assert density == pytest.approx(np.sqrt(sum(result.devices[name] ** 2 for name in units)))
    active, silent, density = result.groups[(block, "sg13_hv_nmos")]
    assert sorted(active) == fingers and silent == []
    assert density > 0


def test_both_namings_give_one_divider(cases):
    schematic = readout(read_noise(cases / "ngspice" / "noise_schematic.raw"), 100e3,
                        thermal=[("xdiv", "rppd"), ("xdiv", "sg13_hv_nmos")])
    drawn = readout(read_noise(cases / "ngspice" / "noise_drawn.raw"), 100e3,
                    thermal=[("xdrawn", "rppd"), ("xdrawn", "sg13_hv_nmos")])
    for kind in ("rppd", "sg13_hv_nmos"):
        assert drawn.groups[("xdrawn", kind)][2] == pytest.approx(
            schematic.groups[("xdiv", kind)][2], rel=1e-6)


@pytest.mark.parametrize("raw, block", [("noise_schematic.raw", "xdrawn"),
                                        ("noise_drawn.raw", "xdiv")])
def test_silent_block_fails(cases, raw, block):
    data = read_noise(cases / "ngspice" / raw)
    with pytest.raises(ValueError, match=f"the rppd inside {block} make no noise"):
        readout(data, 100e3, thermal=[(block, "rppd")])


def test_negative_device_in_group_fails():
    frequency = np.array([1e4, 1e5, 1e6])
    devices = {"n.xdiv.x1.nr1": np.full(3, 2e-18), "n.xdiv.x2.nr1": np.full(3, -1e-18),
               "n.xdiv.x3.nr1": np.zeros(3)}
    data = NoiseData(frequency=frequency, input=np.full(3, 1e-18), output=np.full(3, 1e-18),
                     devices=devices, terms={name: [] for name in devices})
    with pytest.raises(ValueError, match="x2.nr1 makes negative noise"):
        thermal_group(data, 1e5, "xdiv", "rppd")
    devices["n.xdiv.x2.nr1"] = np.full(3, 1e-18)
    active, silent, density = thermal_group(data, 1e5, "xdiv", "rppd")
    assert active == ["n.xdiv.x1.nr1", "n.xdiv.x2.nr1"] and silent == ["n.xdiv.x3.nr1"]
    assert density == pytest.approx(np.sqrt(3e-18))


def test_excluding_everything_fails(cases):
    data = read_noise(cases / "noise_good" / "noise.raw")
    with pytest.raises(ValueError, match="all of the output noise"):
        readout(data, 100e3, exclude=["*"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpiceDataError, match="missing"):
        read_noise(tmp_path / "noise.raw")
