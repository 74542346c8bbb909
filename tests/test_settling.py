import numpy as np
import pytest

from settling import settling_time, tail, window_mean

EDGE = 100e-9
TAU = 13e-9


def record(tau=TAU, low=0.8, high=1.8, stop=800e-9, points=4000):
    """Exponential step on a grid that thins out after the edge."""
    time = np.concatenate((np.linspace(0, EDGE, 11)[:-1],
                           EDGE + np.geomspace(1e-12, stop - EDGE, points)))
    time = np.concatenate(([0.0], time[time > 0]))
    value = np.where(time <= EDGE, low, high + (low - high) * np.exp(-(time - EDGE) / tau))
    return time, value


# EXPONENTIAL STEPS

@pytest.mark.parametrize("tolerance", [1e-2, 1e-3, 0.5e-3, 1e-4])
def test_exponential_rise_given_final(tolerance):
    time, value = record(low=0.0, high=1.0)
    settled = settling_time(time, value, EDGE, tolerance, final=1.0)
    assert settled == pytest.approx(TAU * np.log(1 / tolerance), abs=0.02e-9)


def test_exponential_fall_from_window():
    time, value = record(low=1.8, high=0.8)
    settled = settling_time(time, value, EDGE, 0.5e-3, window=50e-9)
    assert settled == pytest.approx(TAU * np.log(2000), abs=0.02e-9)


def test_rise_and_fall_agree_and_scale_with_tau():
    rising = settling_time(*record(), EDGE, 0.5e-3, window=50e-9)
    falling = settling_time(*record(low=1.8, high=0.8), EDGE, 0.5e-3, window=50e-9)
    slower = settling_time(*record(tau=2 * TAU), EDGE, 0.5e-3, window=50e-9)
    assert rising == pytest.approx(falling, abs=1e-12)
    assert slower == pytest.approx(2 * rising, rel=1e-3)


def test_step_ending_at_next_edge():
    time, value = record()
    later = time > 500e-9
    value[later] = 0.8 + (value[later] - 0.8)[0] * np.exp(-(time[later] - 500e-9) / 5e-9)
    settled = settling_time(time, value, EDGE, 0.5e-3, window=50e-9, end=500e-9)
    assert settled == pytest.approx(TAU * np.log(2000), abs=0.02e-9)


# RINGING STEP

def test_ringing_step_last_exit():
    damping, natural = 0.2, 2 * np.pi * 20e6
    sigma, ringing = damping * natural, natural * np.sqrt(1 - damping ** 2)

    def error(t):
        return -np.exp(-sigma * t) * (np.cos(ringing * t) + sigma / ringing * np.sin(ringing * t))

    tolerance = 1e-3
    dense = np.linspace(0, 300e-9, 300001)
    last = int(np.flatnonzero(np.abs(error(dense)) > tolerance)[-1])
    low, high = dense[last], dense[last + 1]
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if abs(error(middle)) > tolerance else (low, middle)

    time = np.concatenate(([0.0], EDGE + np.linspace(0, 500e-9, 5001)))
    value = np.where(time < EDGE, 0.0, 1.0 + error(np.maximum(time - EDGE, 0)))
    settled = settling_time(time, value, EDGE, tolerance, final=1.0)
    assert settled == pytest.approx(low, abs=0.01e-9)
    envelope = np.log(1 / (tolerance * np.sqrt(1 - damping ** 2))) / sigma
    assert settled < envelope


# FINAL VALUE

def test_window_mean_weights_by_time():
    time = np.concatenate((np.linspace(0, 1, 1001), np.linspace(1.5, 2, 2)))
    value = time.copy()
    assert window_mean(time, value, 0, 2) == pytest.approx(1.0, abs=1e-12)
    assert np.mean(value) < 0.6


# FAILURES

def test_edge_outside_record_fails():
    time, value = record()
    for edge in (-1e-9, time[-1], time[-1] + 1e-9):
        with pytest.raises(ValueError, match="outside the record"):
            settling_time(time, value, edge, 0.5e-3, window=50e-9)


def test_record_too_short_fails():
    with pytest.raises(ValueError, match="before a hold"):
        settling_time(*record(stop=220e-9), EDGE, 0.5e-3, final=1.8, hold=50e-9)
    assert settling_time(*record(stop=220e-9), EDGE, 0.5e-3, final=1.8, hold=20e-9) > 0
    with pytest.raises(ValueError, match="still outside"):
        settling_time(*record(stop=180e-9), EDGE, 0.5e-3, final=1.8, hold=0)


def test_settling_inside_final_window_fails():
    time, value = record(stop=230e-9)
    with pytest.raises(ValueError, match="before a hold"):
        settling_time(time, value, EDGE, 0.5e-3, window=50e-9)


def test_no_step_fails():
    time, _ = record()
    with pytest.raises(ValueError, match="no step"):
        settling_time(time, np.full_like(time, 1.0), EDGE, 0.5e-3, window=50e-9)


@pytest.mark.parametrize("change", ["nan", "inf", "backwards", "length", "tolerance", "window"])
def test_garbled_input_fails(change):
    time, value = record()
    tolerance, window = 0.5e-3, 50e-9
    if change == "nan":
        value[300] = np.nan
    elif change == "inf":
        time[-1] = np.inf
    elif change == "backwards":
        time[[300, 301]] = time[[301, 300]]
    elif change == "length":
        value = value[:-1]
    elif change == "tolerance":
        tolerance = -tolerance
    else:
        window = None
    with pytest.raises(ValueError):
        settling_time(time, value, EDGE, tolerance, window=window)


# SLOW TAIL

def doublet(main=13e-9, slow=100e-9, size=1e-3, stop=1.5e-6):
    """A 1 V rise whose main exponential leaves a small slow tail of the other sign."""
    time = np.concatenate(([0.0], np.linspace(EDGE, stop, 30000)))
    after = np.clip(time - EDGE, 0, None)
    value = 1.0 - (1.0 + size) * np.exp(-after / main) + size * np.exp(-after / slow)
    return time, value


@pytest.mark.parametrize("slow", [60e-9, 100e-9, 200e-9])
def test_tail_of_doublet(slow):
    tau, size, start = tail(*doublet(slow=slow), EDGE, 1.0, floor=1e-6)
    assert tau == pytest.approx(slow, rel=0.02)
    assert 0 < size < 1e-3 and start > 0


def test_tail_sign_and_size_follow_the_doublet():
    _, up, _ = tail(*doublet(size=1e-3), EDGE, 1.0, floor=1e-6)
    _, down, _ = tail(*doublet(size=-1e-3), EDGE, 1.0, floor=1e-6)
    _, half, _ = tail(*doublet(size=0.5e-3), EDGE, 1.0, floor=1e-6)
    assert up > 0 > down
    assert half == pytest.approx(up / 2, rel=0.1)


def test_tail_of_plain_exponential_is_its_time_constant():
    tau, size, start = tail(*record(), EDGE, 1.8, floor=25e-6)
    assert tau == pytest.approx(TAU, rel=1e-3)
    assert size == pytest.approx(-1.0, rel=1e-3) and start < 1e-11


@pytest.mark.parametrize("floor", [0.0, 2.0])
def test_tail_bad_floor_fails(floor):
    with pytest.raises(ValueError):
        tail(*record(), EDGE, 1.8, floor=floor)


def test_tail_that_grows_fails():
    time = np.linspace(0, 500e-9, 500)
    value = 1.0 + 1e-3 * np.exp((time - EDGE) / 100e-9) * (time > EDGE)
    with pytest.raises(ValueError, match="decay"):
        tail(time, value, EDGE, 1.0, floor=1e-6)
