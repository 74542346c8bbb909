import argparse
import json
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from loopgain import margins
from noise import read_noise
from settling import window_mean
from spicedata import SpiceDataError, read_parameters, read_wrdata

BETA = 0.25  # divider ratio, three Rf units over one Rg unit
SAMPLING = 10e-12  # F, the sampling capacitor of the kick bench, the only load there
SPAN = 3.0  # fit the loop gain up to this multiple of the crossover
NOISE_BAND = (100.0, 1e6)  # Hz, where the input noise is fitted
DIVIDER = ("*xdivider*", "rs")  # noise terms left out of the amplifier's own

# Step and kick timing of circuit_steps.sp and circuit_kick.sp
STEP_EDGES = (0.1e-6, 0.5e-6, 0.9e-6, 1.3e-6, 1.7e-6)  # up to 1.8, 2.5 V, down to 1.8, 0.8 V, end
STEP_INPUTS = (0.2, 0.45, 0.625, 0.45, 0.2)  # V at inp before the first edge and after each
CREEP_START = 100e-9  # s after an edge, where the creep's exponential is fitted from
CREEP_FLOOR = 20e-6  # V, least distance from the final value that the creep fit uses
KICK_HIGH = (0.11e-6, 0.6e-6)  # out at 2.5 V, sampling capacitor from 0.3 V
KICK_LOW = (0.81e-6, 1.3e-6)  # out at 0.3 V, sampling capacitor from 2.5 V


@dataclass
class Parameters:
    gain: float
    fpole: float  # Hz
    fpair: float  # Hz
    damping: float
    tzero: float  # s, positive for a left-half-plane zero
    slew_up: float  # V/s
    slew_down: float  # V/s
    creep: float
    tcreep: float  # s
    source: float  # A at out = vss
    rsource: float  # ohm
    sink: float  # A
    cout: float  # F
    vos: float  # V
    quiescent: float  # A
    white: float  # V^2/Hz
    flicker: float  # V^2/Hz at 1 Hz

    def model_card(self, name="amplifier"):
        values = " ".join(f"{key}={value:.6g}" for key, value in asdict(self).items())
        return f".model {name} cesdriveamp {values}\n"


# LOOP GAIN

def loop_response(frequency, log_gain, log_pole, log_pair, log_damping, zero):
    """T(s) with one pole, a complex pair of natural frequency wn and a zero s*zero/wn."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    wn = np.exp(log_pair)
    return (np.exp(log_gain) * (1 + s * zero / wn)
            / ((1 + s / np.exp(log_pole)) * (1 + 2 * np.exp(log_damping) * s / wn + (s / wn) ** 2)))


def _residual(frequency, measured_log, theta):
    model = loop_response(frequency, *theta)
    log_model = np.log(np.abs(model)) + 1j * np.unwrap(np.angle(model))
    difference = log_model - measured_log
    return np.concatenate([difference.real, difference.imag])


def _levenberg_marquardt(function, theta, iterations=200):
    theta = np.asarray(theta, dtype=float)
    residual = function(theta)
    cost = residual @ residual
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(residual), len(theta)))
        for index in range(len(theta)):
            step = 1e-6 * max(1.0, abs(theta[index]))
            shifted = theta.copy()
            shifted[index] += step
            jacobian[:, index] = (function(shifted) - residual) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        improved = False
        while damping < 1e12:
            update = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = theta + update
            trial_residual = function(trial)
            trial_cost = trial_residual @ trial_residual
            if trial_cost < cost:
                theta, residual, cost = trial, trial_residual, trial_cost
                damping = max(damping / 10, 1e-9)
                improved = True
                break
            damping *= 10
        if not improved or np.max(np.abs(update)) < 1e-10:
            break
    return theta, cost


def fit_loop(frequency, loop, span=SPAN):
    """Gain, dominant pole, pair and zero of the loop gain, up to span times the crossover.

    Returns (values, crossover in Hz, rms error of the log response).
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    crossover = margins(frequency, loop).fc
    used = frequency <= span * crossover
    if np.count_nonzero(used) < 20:
        raise ValueError(f"only {np.count_nonzero(used)} loop gain points below "
                         f"{span:g} times the crossover")
    frequency, loop = frequency[used], loop[used]
    measured_log = np.log(np.abs(loop)) + 1j * np.unwrap(np.angle(loop))

    # STARTING POINT
    dc_gain = np.abs(loop[0])
    below = np.flatnonzero(np.abs(loop) < dc_gain / np.sqrt(2))
    if len(below) == 0:
        raise ValueError("the loop gain never falls 3 dB below its low-frequency value")
    pole = 2 * np.pi * frequency[below[0]]
    best = None
    for pair in crossover * np.array([1.5, 2.5, 4.0, 6.0, 10.0]):
        for damping in (0.3, 0.6, 1.0, 2.0):
            for zero in (-0.3, 0.0, 0.3, 0.6):
                theta = [np.log(dc_gain), np.log(pole), np.log(2 * np.pi * pair),
                         np.log(damping), zero]
                residual = _residual(frequency, measured_log, theta)
                cost = residual @ residual
                if best is None or cost < best[1]:
                    best = (theta, cost)

    # REFINEMENT
    theta, cost = _levenberg_marquardt(
        lambda theta: _residual(frequency, measured_log, theta), best[0])
    log_gain, log_pole, log_pair, log_damping, zero = theta
    wn = np.exp(log_pair)
    values = {"gain": float(np.exp(log_gain) / BETA),
              "fpole": float(np.exp(log_pole) / (2 * np.pi)),
              "fpair": float(wn / (2 * np.pi)),
              "damping": float(np.exp(log_damping)),
              "tzero": float(zero / wn)}
    return values, float(crossover), float(np.sqrt(cost / (2 * len(frequency))))


# OPERATING POINT AND OFFSET

OPERATING_KEYS = ("idd", "idivider", "out", "in_low", "in_high", "out_low", "out_high")


def fit_operating(values):
    """Offset, supply current and divider resistance from the loop bench's DC runs.

    The output stage is class A and the divider's current comes out of its standing
    current, so the whole supply current is the model's quiescent current.
    """
    gain = (values["out_high"] - values["out_low"]) / (values["in_high"] - values["in_low"])
    if not 3.8 < gain < 4.2:
        raise ValueError(f"closed-loop DC gain {gain:.4g}, expected about 4: the DC runs are off")
    if not values["idivider"] > 0 or not values["idd"] > values["idivider"]:
        raise ValueError(f"supply current {values['idd']:.4g} A and divider current "
                         f"{values['idivider']:.4g} A do not fit together")
    vos = values["in_low"] - values["out_low"] / gain
    return {"vos": float(vos), "quiescent": float(values["idd"]),
            "rdivider": float(values["out"] / values["idivider"])}


# SLEW AND OUTPUT STAGE

def _derivative(time, value):
    return np.gradient(value, time)


def _step_input(time, edges=STEP_EDGES, inputs=STEP_INPUTS):
    """The input of the step bench, with its 2 ns edges."""
    points_t, points_v = [0.0], [inputs[0]]
    for edge, before, after in zip(edges[:-1], inputs[:-1], inputs[1:]):
        points_t += [edge, edge + 2e-9]
        points_v += [before, after]
    return np.interp(time, points_t, points_v)


def _slew_limit(slope, linear):
    """Limit L of the stage-1 rate L tanh(linear / L) that gives the measured slope.

    A slope at or above the linear rate shows no limit, so the limit is put at three
    times the slope.
    """
    if slope >= 0.98 * linear:
        return 3.0 * slope
    low, high = slope, 3.0 * linear
    for _ in range(100):
        middle = 0.5 * (low + high)
        if middle * np.tanh(linear / middle) < slope:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def fit_slew(time, out, linear, vos=0.0, edges=STEP_EDGES, inputs=STEP_INPUTS):
    """Stage-1 slew limits, rising and falling, from the 1 V and the high steps, in V/s.

    The rising limit is the mean of the two rising steps' fastest slopes, because the tail
    current charging Cc caps the rise and the tanh solve below read no limit there. It then
    gave three times the slope, and full-scale rises came out 19 to 25 % fast. At each
    falling step's fastest point the output's slope is set against the rate that the loop's
    gain-bandwidth gives for the input error there, taken one pair delay earlier, and the
    tanh limit that joins the two is solved for.
    """
    gbw = linear["gain"] * linear["fpole"] * 2 * np.pi
    delay = 2 * linear["damping"] / (2 * np.pi * linear["fpair"])
    slope = _derivative(time, out)
    error = _step_input(time, edges, inputs) + vos - BETA * out
    limits = {"rise": [], "fall": []}
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = np.flatnonzero((time > start) & (time < stop))
        if len(inside) < 10:
            raise ValueError("the step record does not cover its edges")
        rising = np.mean(error[inside[:5]]) > 0
        index = inside[np.argmax(slope[inside] if rising else -slope[inside])]
        measured = abs(slope[index])
        if measured <= 0 or np.sign(slope[index]) != (1 if rising else -1):
            raise ValueError("the steps do not rise and fall where expected")
        if rising:
            limits["rise"].append(measured)
        else:
            lag = float(np.interp(time[index] - delay, time, error))
            limits["fall"].append(_slew_limit(measured, gbw * abs(lag)))
    if len(limits["rise"]) != 2 or len(limits["fall"]) != 2:
        raise ValueError("the step record does not hold two rising and two falling steps")
    return float(np.mean(limits["rise"])), float(np.mean(limits["fall"]))


def fit_creep(time, out, vos=0.0, edges=STEP_EDGES, inputs=STEP_INPUTS, start=CREEP_START,
              floor=CREEP_FLOOR):
    """Share and time constant of the slow input error from the rising steps' tails.

    Each rising step's distance above its final value is fitted with one exponential from
    start after the edge on. The slow error follows the input error through a low-pass of
    tcreep, so a step leaves it at share times the input error's integral over tcreep,
    and the output moves by that over the loop's feedback factor. A step whose tail does
    not decay within its window adds a share of zero. The falling steps' tails are
    smaller and do not grow with the error's integral, so they are not used.
    """
    shares, constants = [], []
    for edge, stop in zip(edges[:-1], edges[1:]):
        inside = (time > edge) & (time <= stop)
        step_time, step_out = time[inside], out[inside]
        error = _step_input(step_time, edges, inputs) + vos - BETA * step_out
        integral = float(np.trapezoid(error, step_time))
        if integral <= 0:
            continue
        final = window_mean(time, out, stop - 0.1e-6, stop)
        used = (step_time > edge + start) & (step_time < stop - 0.1e-6)
        distance = step_out[used] - final
        keep = distance > floor
        share = 0.0
        if np.count_nonzero(keep) >= 10:
            slope, intercept = np.polyfit(step_time[used][keep] - edge, np.log(distance[keep]), 1)
            if slope < 0:
                constants.append(-1 / float(slope))
                share = BETA * float(np.exp(intercept)) * constants[-1] / integral
        shares.append(share)
    if len(shares) != 2:
        raise ValueError("the step record does not hold two rising steps")
    tcreep = float(np.mean(constants)) if constants else 100e-9
    return float(np.mean(shares)), tcreep


def _crossing(time, value, level, start):
    after = np.flatnonzero((time > start) & (value >= level))
    if len(after) == 0:
        raise ValueError(f"the output never reaches {level:.4g} V after {start:.4g} s")
    index = int(after[0])
    if index == 0:
        return float(time[0])
    return float(np.interp(level, value[index - 1:index + 1], time[index - 1:index + 1]))


def fit_capacitance(kick, kick_high=KICK_HIGH, precharge=0.3):
    """Capacitance at out from the charge shared with the sampling capacitor at the high kick.

    The lowest point comes a few ns after the switch closes, when the output
    stage has already begun to pull back, so the value is slightly high.
    """
    time, out = kick
    start, _ = kick_high
    before = out[(time > start - 20e-9) & (time <= start)]
    inside = (time > start) & (time < start + 0.1e-6)
    if len(before) == 0 or np.count_nonzero(inside) < 10:
        raise ValueError("the kick record does not cover the high kick")
    level, lowest = float(before.mean()), float(out[inside].min())
    if not precharge < lowest < level - 0.1:
        raise ValueError(f"the output goes from {level:.4g} to {lowest:.4g} V at the high kick, "
                         f"no charge sharing with {precharge:g} V is seen")
    return SAMPLING * (lowest - precharge) / (level - lowest)


def fit_source(kick, rdivider, cout, kick_high=KICK_HIGH):
    """Source current line of the output stage from the recovery after the high kick.

    The recovery from the lowest point is split at half and at 90 % of the
    swing back to the settled level, where the linear tail starts. Each
    part's mean slope gives the current that charges the sampling capacitor
    and cout and feeds the divider at the part's middle level, and the two
    currents give the line current = source - level / rsource.
    """
    time, out = kick
    start, stop = kick_high
    final = window_mean(time, out, stop - 0.2e-6, stop)
    inside = (time > start) & (time < start + 0.1e-6)
    if np.count_nonzero(inside) < 10:
        raise ValueError("the kick record does not cover the high kick")
    lowest = int(np.flatnonzero(inside)[np.argmin(out[inside])])
    low_time, low = float(time[lowest]), float(out[lowest])
    if final - low < 0.2:
        raise ValueError(f"the output falls only {final - low:.3g} V at the high kick")

    # TWO PARTS OF THE RECOVERY
    middle = low + 0.5 * (final - low)
    top = low + 0.9 * (final - low)
    middle_time = _crossing(time, out, middle, low_time)
    top_time = _crossing(time, out, top, middle_time)
    currents = []
    levels = []
    for level_a, time_a, level_b, time_b in ((low, low_time, middle, middle_time),
                                             (middle, middle_time, top, top_time)):
        slope = (level_b - level_a) / (time_b - time_a)
        level = 0.5 * (level_a + level_b)
        currents.append(slope * (SAMPLING + cout) + level / rdivider)
        levels.append(level)
    # A source current that rises with the level is not physical, so it is held flat.
    conductance = max((currents[0] - currents[1]) / (levels[1] - levels[0]), 1e-7)
    source = currents[0] + levels[0] * conductance
    return {"source": float(source), "rsource": float(1 / conductance)}


def fit_sink(kick, rdivider, cout, kick_low=KICK_LOW):
    time, out = kick
    inside = (time > kick_low[0]) & (time < kick_low[0] + 0.2e-6)
    slope = _derivative(time[inside], out[inside])
    index = int(np.argmin(slope))
    if slope[index] >= 0:
        raise ValueError("the output does not fall after the low kick")
    current = -slope[index] * (SAMPLING + cout) - out[inside][index] / rdivider
    return float(max(current, 1e-4))


# NOISE

def fit_noise(path, band=NOISE_BAND, exclude=DIVIDER):
    """White and 1/f input noise of the amplifier alone, the divider's and source's terms removed."""
    from fnmatch import fnmatchcase

    data = read_noise(path)
    gain_squared = data.output / data.input
    removed = np.zeros_like(data.output)
    for pattern in exclude:
        found = [name for name in data.devices if fnmatchcase(name, pattern)]
        if not found:
            raise ValueError(f"{path}: no noise term matches '{pattern}'")
        for name in found:
            removed += data.devices[name]
    own = (data.output - removed) / gain_squared
    if np.any(own <= 0):
        raise ValueError(f"{path}: the divider and source make all of the noise")
    used = (data.frequency >= band[0]) & (data.frequency <= band[1])
    if np.count_nonzero(used) < 5:
        raise ValueError(f"{path}: fewer than 5 points between {band[0]:g} and {band[1]:g} Hz")
    frequency, density = data.frequency[used], own[used]
    matrix = np.column_stack([np.ones_like(frequency), 1 / frequency]) / density[:, None]
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(frequency), rcond=None)
    if not white > 0:
        raise ValueError(f"{path}: white input noise came out as {white:.4g} V^2/Hz")
    total = float(np.interp(np.log(1e5), np.log(data.frequency), data.input))
    return {"white": float(white), "flicker": float(max(flicker, 0.0))}, total


# WHOLE FIT

def fit(folder):
    folder = Path(folder)
    frequency, vectors = read_wrdata(folder / "loop.txt", names=["t"], scale_name="frequency")
    if vectors["t"].dtype.kind != "c":
        raise ValueError(f"{folder / 'loop.txt'}: loop gain t must be complex")
    linear, crossover, error = fit_loop(frequency, vectors["t"])

    operating = fit_operating(read_parameters(folder / "operating.par", OPERATING_KEYS))

    step_time, step_vectors = read_wrdata(folder / "steps.txt", names=["v(out)"], scale_name="time")
    kick_time, kick_vectors = read_wrdata(folder / "kick.txt", names=["v(out)"], scale_name="time")
    steps = (step_time, step_vectors["v(out)"])
    kick = (kick_time, kick_vectors["v(out)"])
    slew_up, slew_down = fit_slew(*steps, linear, operating["vos"])
    creep, tcreep = fit_creep(*steps, operating["vos"])
    cout = fit_capacitance(kick)
    output = fit_source(kick, operating["rdivider"], cout)
    sink = fit_sink(kick, operating["rdivider"], cout)

    noise, total = fit_noise(folder / "noise.raw")

    parameters = Parameters(slew_up=slew_up, slew_down=slew_down, creep=creep, tcreep=tcreep, sink=sink, cout=cout,
                            vos=operating["vos"], quiescent=operating["quiescent"],
                            **linear, **output, **noise)
    notes = {"crossover_hz": crossover, "loop_fit_rms": error,
             "rdivider": operating["rdivider"], "input_noise_total": total}
    return parameters, notes


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Fit the Verilog-A model's parameters at one corner from the transistor "
                    "runs in FOLDER (loop.txt, operating.par, steps.txt, kick.txt, noise.raw).")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--card", default="model.param", help="model card written into FOLDER")
    options = parser.parse_args(argv)
    try:
        parameters, notes = fit(options.folder)
    except (OSError, ValueError) as error:
        print(f"fit_model: {error}", file=sys.stderr)
        return 1
    (options.folder / options.card).write_text(parameters.model_card())
    (options.folder / "fit.json").write_text(
        json.dumps({"parameters": asdict(parameters), "notes": notes}, indent=1) + "\n")
    for key, value in {**asdict(parameters), **notes}.items():
        print(f"* {key} {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
