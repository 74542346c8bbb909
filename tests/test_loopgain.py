import numpy as np
import pytest

from loopgain import margins
from make_cases import POLE, SECOND_POLE, RESONANCE, QUALITY, two_pole, resonant


def two_pole_exact(gain):
    """Unity crossing and phase margin of the two-pole loop in closed form."""
    a, b, c = 1 / (POLE * SECOND_POLE) ** 2, 1 / POLE ** 2 + 1 / SECOND_POLE ** 2, 1 - gain ** 2
    fc = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return fc, 180 - np.degrees(np.arctan(fc / POLE) + np.arctan(fc / SECOND_POLE))


def resonant_phase(frequency):
    ratio = frequency / RESONANCE
    return -np.degrees(np.arctan(frequency / POLE) + np.arctan2(ratio / QUALITY, 1 - ratio ** 2))


def resonant_power(gain):
    """Denominator of |T|^2 of the resonant loop as a polynomial in f^2."""
    return (np.poly1d([1 / POLE ** 2, 1])
            * np.poly1d([1 / RESONANCE ** 4, -2 / RESONANCE ** 2 + 1 / (QUALITY * RESONANCE) ** 2, 1]))


SWEEP = np.logspace(0, 10, 201)
FINE = np.logspace(0, 10, 1001)


# TWO POLES AND HALVED GAIN

@pytest.mark.parametrize("gain", [1e4, 5e3])
def test_two_pole_margin(gain):
    result = margins(SWEEP, two_pole(SWEEP, gain))
    fc, pm = two_pole_exact(gain)
    assert result.crossings == [result.fc]
    assert result.fc == pytest.approx(fc, rel=5e-4)
    assert result.pm == pytest.approx(pm, abs=0.02)
    assert result.gm is None and result.peak is None


def test_halved_gain_moves_crossing_and_margin():
    full = margins(SWEEP, two_pole(SWEEP, 1e4))
    half = margins(SWEEP, two_pole(SWEEP, 5e3))
    (fc_full, pm_full), (fc_half, pm_half) = two_pole_exact(1e4), two_pole_exact(5e3)
    assert half.fc / full.fc == pytest.approx(fc_half / fc_full, rel=1e-3)
    assert half.pm - full.pm == pytest.approx(pm_half - pm_full, abs=0.03)
    assert pm_half - pm_full > 10


# SIGN AND RANGE

def test_inverted_loop_fails():
    with pytest.raises(ValueError, match="sign"):
        margins(SWEEP, -two_pole(SWEEP))


def test_small_phase_offset_passes_but_quarter_turn_fails():
    margins(SWEEP, two_pole(SWEEP) * np.exp(1j * np.radians(10)))
    with pytest.raises(ValueError, match="sign"):
        margins(SWEEP, two_pole(SWEEP) * 1j)


def test_loop_below_unity_fails():
    with pytest.raises(ValueError, match="below unity"):
        margins(SWEEP, two_pole(SWEEP, 0.5))


def test_sweep_ending_above_unity_fails():
    low = SWEEP[SWEEP < 1e6]
    with pytest.raises(ValueError, match="before the last unity crossing"):
        margins(low, two_pole(low))


@pytest.mark.parametrize("change", ["nan", "few", "backwards", "length"])
def test_bad_input_fails(change):
    frequency, loop = SWEEP.copy(), two_pole(SWEEP)
    if change == "nan":
        loop[50] = np.nan
    elif change == "few":
        frequency, loop = frequency[::40], loop[::40]
    elif change == "backwards":
        frequency[[60, 61]] = frequency[[61, 60]]
    else:
        loop = loop[:-1]
    with pytest.raises(ValueError):
        margins(frequency, loop)


def test_coarse_sweep_through_sharp_phase_fails():
    frequency = np.logspace(0, 3, 31)
    phase = np.where(frequency < 200, -10.0, -175.0)
    loop = 10 ** (2 - np.log10(frequency)) * np.exp(1j * np.radians(phase))
    with pytest.raises(ValueError, match="too coarse"):
        margins(frequency, loop)


# GAIN MARGIN

def test_triple_pole_gain_margin():
    frequency = np.logspace(-2, 3, 501)
    result = margins(frequency, 4 / (1 + 1j * frequency) ** 3)
    assert result.gm == pytest.approx(20 * np.log10(8 / 4), abs=0.01)
    assert result.f180 == pytest.approx(np.sqrt(3), rel=1e-3)
    x = np.sqrt(4 ** (2 / 3) - 1)
    assert result.pm == pytest.approx(180 - 3 * np.degrees(np.arctan(x)), abs=0.02)


# RESONANT PAIR ABOVE CROSSOVER

def test_every_crossing_reported_and_worst_picked():
    result = margins(FINE, resonant(FINE))
    squares = (resonant_power(1e4) - 1e8).r
    exact = np.sort(np.sqrt(squares[np.isreal(squares)].real))
    assert len(result.crossings) == 3
    assert result.crossings == pytest.approx(exact, rel=2e-4)
    assert result.margins == pytest.approx(180 + resonant_phase(exact), abs=0.3)
    assert result.margins[2] < 0 < result.margins[1] < result.margins[0]
    assert result.fc == result.crossings[2] and result.pm == result.margins[2]

    low, high = 1e6, 1e9
    for _ in range(100):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if resonant_phase(middle) > -180 else (low, middle)
    assert result.f180 == pytest.approx(low, rel=1e-3)
    assert result.gm == pytest.approx(-20 * np.log10(abs(resonant(low))), abs=0.1)
    assert result.gm < 0


def test_resonant_peak_below_unity():
    gain, pole, quality, resonance = 5e4, 1e3, 2.0, 200e6
    frequency = np.logspace(0, 10, 1001)
    ratio = frequency / resonance
    loop = gain / (1 + 1j * frequency / pole) / (1 - ratio ** 2 + 1j * ratio / quality)
    result = margins(frequency, loop)

    power = (np.poly1d([1 / pole ** 2, 1])
             * np.poly1d([1 / resonance ** 4, -2 / resonance ** 2 + 1 / (quality * resonance) ** 2, 1]))
    roots = power.deriv().r
    square = max(root.real for root in roots if abs(root.imag) < 1e-6 * abs(root) and root.real > 0)
    assert len(result.crossings) == 1
    assert result.peak == pytest.approx(10 * np.log10(gain ** 2 / power(square)), abs=0.02)
    assert result.fpeak == pytest.approx(np.sqrt(square), rel=5e-3)
    assert -6 < result.peak < -4


# WORST MARGIN IN BOTH ORDERS

def _profile(points, grid):
    return np.interp(grid, *zip(*points))


@pytest.mark.parametrize("phase_points, margins_expected, worst, gm", [
    ([(-2, 0), (0, -90), (5, -190)], [30, 13.75, 6.6666667], 2, 12.0),
    ([(-2, 0), (0, -90), (3, -170), (3.5, -120), (5, -150)], [10, 53.75, 46.6666667], 0, None),
])
def test_worst_of_three_crossings(phase_points, margins_expected, worst, gm):
    decades = np.round(np.arange(-2, 5.0001, 0.05), 10)
    gain_db = _profile([(-2, 100), (3, 0), (3.5, -10), (4, 6), (5, -30)], decades)
    loop = 10 ** (gain_db / 20) * np.exp(1j * np.radians(_profile(phase_points, decades)))
    result = margins(10 ** decades, loop)
    assert np.log10(result.crossings) == pytest.approx([3, 3.8125, 4 + 1 / 6], abs=1e-9)
    assert result.margins == pytest.approx(margins_expected, abs=1e-6)
    assert result.pm == pytest.approx(margins_expected[worst], abs=1e-6)
    assert result.fc == result.crossings[worst]
    assert result.gm == (None if gm is None else pytest.approx(gm, abs=1e-6))
