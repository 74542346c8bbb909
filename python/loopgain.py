from dataclasses import dataclass

import numpy as np

MIN_POINTS = 10
MAX_PHASE_STEP = 150.0  # deg between neighbouring points


@dataclass
class LoopMargins:
    crossings: list  # Hz, every unity crossing in rising frequency
    margins: list  # deg, phase margin at each crossing
    fc: float  # Hz, the crossing with the least margin
    pm: float  # deg
    gm: float | None  # dB, None when the phase stays above -180 deg
    f180: float | None  # Hz, where the phase first reaches -180 deg
    peak: float | None  # dB, highest local maximum above the last crossing
    fpeak: float | None  # Hz


def _between(x, x0, x1, y0, y1):
    return y0 + (x - x0) * (y1 - y0) / (x1 - x0)


def _vertex(x, y):
    """Top of the parabola through three points."""
    a, b, c = np.polyfit(x - x[1], y, 2)
    if a >= 0:
        return float(x[1]), float(y[1])
    shift = float(np.clip(-b / (2 * a), x[0] - x[1], x[2] - x[1]))
    return float(x[1] + shift), float(c + b * shift + a * shift ** 2)


def margins(frequency, loop, dc_phase_tolerance=30.0, min_points=MIN_POINTS):
    """Margins of a loop gain T taken as closed loop = A / (1 + T).

    T must be large, positive and real at the low end of the sweep. Values
    between points are interpolated linearly against log frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)

    # INPUT CHECKS
    if frequency.ndim != 1 or frequency.shape != loop.shape:
        raise ValueError("frequency and loop gain must be 1-D arrays of equal length")
    if len(frequency) < min_points:
        raise ValueError(f"{len(frequency)} points, at least {min_points} are needed")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise ValueError("frequency or loop gain holds NaN or inf")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and rising")
    if np.any(loop == 0):
        raise ValueError("loop gain is exactly zero at some point")

    log_f = np.log10(frequency)
    gain_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))

    if gain_db[0] <= 0:
        raise ValueError(
            f"loop gain is {gain_db[0]:.3g} dB at {frequency[0]:.4g} Hz, "
            "below unity at the low end of the sweep")
    if abs(phase[0]) > dc_phase_tolerance:
        raise ValueError(
            f"loop gain phase is {phase[0]:.1f} deg at {frequency[0]:.4g} Hz, "
            "not positive real (check the sign of T)")
    if gain_db[-1] >= 0:
        raise ValueError(
            f"loop gain is still {gain_db[-1]:.3g} dB at {frequency[-1]:.4g} Hz, "
            "the sweep ends before the last unity crossing")
    steps = np.abs(np.diff(phase))
    if np.any(steps > MAX_PHASE_STEP):
        where = frequency[int(np.argmax(steps > MAX_PHASE_STEP))]
        raise ValueError(
            f"phase jumps by more than {MAX_PHASE_STEP:.0f} deg near {where:.4g} Hz, "
            "the sweep is too coarse to unwrap it")

    # UNITY CROSSINGS
    above = gain_db > 0
    crossings = []
    margins_deg = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        span = slice(index, index + 2)
        log_fc = _between(0.0, *gain_db[span], *log_f[span])
        crossings.append(float(10 ** log_fc))
        margins_deg.append(float(180 + _between(log_fc, *log_f[span], *phase[span])))
    worst = int(np.argmin(margins_deg))

    # GAIN MARGIN
    gm = f180 = None
    below = np.flatnonzero(phase <= -180)
    if len(below):
        index = int(below[0])
        if index == 0:
            raise ValueError("phase is at -180 deg at the first point")
        span = slice(index - 1, index + 1)
        log_f180 = _between(-180.0, *phase[span], *log_f[span])
        f180 = float(10 ** log_f180)
        gm = float(-_between(log_f180, *log_f[span], *gain_db[span]))

    # PEAK ABOVE CROSSOVER
    # Just above the crossing the gain is always near 0 dB, so only a local
    # maximum (a resonant bump) counts. None means the gain falls all the way.
    peak = fpeak = None
    first = int(np.searchsorted(frequency, crossings[-1], side="right"))
    bumps = [index for index in range(max(first, 1), len(frequency) - 1)
             if gain_db[index - 1] < gain_db[index] >= gain_db[index + 1]]
    if bumps:
        index = max(bumps, key=lambda index: gain_db[index])
        log_fpeak, peak = _vertex(log_f[index - 1:index + 2], gain_db[index - 1:index + 2])
        fpeak = float(10 ** log_fpeak)

    return LoopMargins(crossings=crossings, margins=margins_deg, fc=crossings[worst],
                       pm=margins_deg[worst], gm=gm, f180=f180, peak=peak, fpeak=fpeak)
