import numpy as np


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError("time and value must be 1-D arrays of equal length")
    if len(time) < 3:
        raise ValueError(f"{len(time)} points, too few for a step")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("time or value holds NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise from point to point")
    return time, value


def _at(time, value, instant):
    return float(np.interp(instant, time, value))


def window_mean(time, value, start, stop):
    """Time-weighted mean of value over [start, stop].

    A plain mean of the samples would lean towards wherever the simulator
    took small steps, so the trapezoid integral is used.
    """
    time, value = _check(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(
            f"window {start:.4g} to {stop:.4g} s lies outside the record "
            f"({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([_at(time, value, start)], value[inside], [_at(time, value, stop)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def settling_time(time, value, edge, tolerance, final=None, window=None,
                  end=None, hold=None):
    """Time from edge to the last exit of value from final +/- tolerance.

    The step runs from edge to end (the record end when end is None), and
    only points up to end are used. Without final, the final value is the
    mean over the window before end. The waveform must then stay inside
    the band for hold (default window, or zero) before end, otherwise it
    has not settled within the record.
    """
    time, value = _check(time, value)
    if not time[0] <= edge < time[-1]:
        raise ValueError(
            f"edge at {edge:.4g} s lies outside the record "
            f"({time[0]:.4g} to {time[-1]:.4g} s)")
    if end is not None:
        if not edge < end <= time[-1]:
            raise ValueError(f"step end {end:.4g} s is not between the edge and the record end")
        # Points after end already belong to the next step, so none is used.
        time, value = time[time <= end], value[time <= end]
    end = float(time[-1])
    if tolerance <= 0:
        raise ValueError("tolerance must be positive")
    if final is None:
        if window is None or not 0 < window < end - edge:
            raise ValueError("without a final value a window shorter than the step is needed")
        final = window_mean(time, value, end - window, end)
    if hold is None:
        hold = window if window is not None else 0.0

    # STEP STRETCH
    after = time > edge
    t = np.concatenate(([edge], time[after]))
    v = np.concatenate(([_at(time, value, edge)], value[after]))
    error = v - final

    # LAST BAND EXIT
    outside = np.flatnonzero(np.abs(error) > tolerance)
    if len(outside) == 0:
        raise ValueError(
            f"output stays within {tolerance:.3g} of {final:.6g} from the edge on, "
            "no step is seen")
    last = int(outside[-1])
    if last == len(t) - 1:
        raise ValueError(f"output is still outside the band at {end:.4g} s")
    bound = tolerance if error[last] > 0 else -tolerance
    settled = t[last] + (bound - error[last]) * (t[last + 1] - t[last]) / (error[last + 1] - error[last])
    if end - settled < hold:
        raise ValueError(
            f"output settles at {settled:.4g} s but the step ends at {end:.4g} s, "
            f"before a hold of {hold:.3g} s")
    return float(settled - edge)


def tail(time, value, edge, final, end=None, floor=25e-6, min_points=5):
    """Time constant and size of the slow tail that follows a step.

    The tail is the stretch after the error's last change of sign, from its
    largest point to where it sinks under floor (the solver's resolution).
    A pole-zero doublet shows there as a small exponential much slower than
    the main settling. Returns (tau, error at the start of the fit, start
    time after the edge).
    """
    time, value = _check(time, value)
    if end is not None:
        time, value = time[time <= end], value[time <= end]
    after = time > edge
    t, error = time[after] - edge, value[after] - final
    if floor <= 0:
        raise ValueError("floor must be positive")

    # FIT STRETCH
    above = np.flatnonzero(np.abs(error) > floor)
    if len(above) == 0:
        raise ValueError(f"error never exceeds {floor:.3g}, no step is seen")
    last = int(above[-1])
    flips = np.flatnonzero(np.sign(error[:last]) != np.sign(error[1:last + 1]))
    start = int(flips[-1]) + 1 if len(flips) else 0
    start += int(np.argmax(np.abs(error[start:last + 1])))
    if start == last and last > 0:
        raise ValueError("the tail does not decay, its largest point is its last")
    if last - start + 1 < min_points:
        raise ValueError(f"{last - start + 1} points in the tail above {floor:.3g}, "
                         f"at least {min_points} are needed")

    # LOG-LINEAR FIT
    slope, _ = np.polyfit(t[start:last + 1], np.log(np.abs(error[start:last + 1])), 1)
    if slope >= 0:
        raise ValueError("the tail does not decay")
    return float(-1 / slope), float(error[start]), float(t[start])
