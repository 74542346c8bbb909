import numpy as np

from fit_model import BETA

# 1 MS/s with a 300 ns acquisition window leaves 700 ns for the 12 bit cycles.
RATE = 1e6  # conversions per second
ACQUISITION = 300e-9  # s
CONVERSIONS = 1024
CYCLES = 101  # sine periods in the record, prime to CONVERSIONS
LEAD = 4  # conversions dropped while the start settles
PARTS = 2  # parts of the record simulated side by side
NOISE_STEP = 10e-9  # s between the noise source's points
RESET = 1.4  # V on the capacitor array between acquisitions
EDGE = 2e-9  # s, switch gate edges
RESET_WINDOW = (ACQUISITION + 20e-9, 1 / RATE - 40e-9)  # s into each conversion
HELD = ACQUISITION - EDGE  # s into each conversion, the gate starts to fall
OPENED = ACQUISITION + EDGE + 5e-9  # s, the switch is open and its charge injected
DECK = "model_record.sp"


class RecordError(ValueError):
    pass


def noise_sequence(density, seed):
    """The seeded noise source over the whole record, sized from the .noise density."""
    stop = (CONVERSIONS + LEAD) / RATE
    points = int(round(stop / NOISE_STEP)) + 1
    sigma = density / np.sqrt(2 * NOISE_STEP)
    return np.random.default_rng(seed).normal(0.0, sigma, points), sigma


def write_record_setup(folder, noise, first, conversions, rdivider):
    """Record parameters and noise source of one part, conversions from first on.

    A part starts LEAD conversions early and picks up the sine's phase and the noise
    sequence where the whole record would have them there.
    """
    period = 1 / RATE
    start = first * period
    stop = (conversions + LEAD) * period
    offset = int(round(start / NOISE_STEP))
    points = int(round(stop / NOISE_STEP)) + 1
    part = noise[offset:offset + points]
    if len(part) < points:
        raise RecordError(f"the noise sequence ends before conversion {first + conversions}")
    times = np.arange(points) * NOISE_STEP
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "noise_source.txt", np.column_stack([times, part]), fmt="%.9e")

    # Windows are where a cosine of the conversion rate lies above a level, and width sets
    # the edges, so that the drives register no breakpoints.
    fin = CYCLES * RATE / CONVERSIONS
    phase = (360 * fin * start) % 360
    omega = 2 * np.pi * RATE
    windows = {"gate": (0.0, ACQUISITION), "reset": RESET_WINDOW}
    values = [f"omega={omega:.12g}", f"width={EDGE / 4 * omega * np.sin(np.pi * ACQUISITION * RATE):.6g}"]
    for name, (low, high) in windows.items():
        values += [f"{name}_center={(low + high) / 2:.12g}",
                   f"{name}_level={np.cos(np.pi * (high - low) * RATE):.12g}"]
    (folder / "record.param").write_text(
        f".param fin={fin:.12g} phase={phase:.12g} stop={stop:g} reset={RESET:g}\n"
        f".param rfeedback={rdivider * (1 - BETA):.6g} rground={rdivider * BETA:.6g}\n"
        f".param {' '.join(values)}\n"
        ".model noise filesource (file=\"noise_source.txt\" amploffset=[0] amplscale=[1] "
        "timeoffset=0 timescale=1 timerelative=false amplstep=false)\n")


def read_record(path):
    """Time and v(samp) of the long record.

    ngspice writes ten digits, so near 1 ms two close time points can print
    alike. Such repeats are dropped, and only a falling time is an error.
    """
    try:
        with open(path, encoding="ascii") as handle:
            header = handle.readline().split()
            table = np.loadtxt(handle, ndmin=2)
    except FileNotFoundError:
        raise RecordError(f"{path}: file is missing") from None
    except ValueError as error:
        raise RecordError(f"{path}: garbled data ({error})") from None
    if header != ["time", "v(samp)"] or table.shape[1] != 2 or len(table) < 100:
        raise RecordError(f"{path}: expected a header 'time v(samp)' and data under it")
    time_, value = table[:, 0], table[:, 1]
    if np.any(np.diff(time_) < 0) or not np.all(np.isfinite(value)):
        raise RecordError(f"{path}: time falls or a value is not finite")
    keep = np.append(np.diff(time_) > 0, True)
    return time_[keep], value[keep]


def samples(path, offset, conversions):
    """The capacitor voltage read offset into each of the part's conversions."""
    time_, value = read_record(path)
    instants = (LEAD + np.arange(conversions)) / RATE + offset
    if instants[-1] > time_[-1]:
        raise RecordError(f"{path}: the record ends at {time_[-1]:.4g} s, before its last sample")
    return np.interp(instants, time_, value)


def sinad(values):
    """SINAD and largest spur of the sampled record, in dB and dBc."""
    if len(values) != CONVERSIONS:
        raise RecordError(f"{len(values)} samples, expected {CONVERSIONS}")
    spectrum = np.abs(np.fft.rfft(values - values.mean())) ** 2
    signal = spectrum[CYCLES]
    rest = spectrum[1:].sum() - signal
    if not rest > 0:
        raise RecordError("the record holds no noise or distortion at all")
    spur = np.delete(spectrum[1:], CYCLES - 1).max()
    return float(10 * np.log10(signal / rest)), float(10 * np.log10(spur / signal))


def record(folder, density, seed, rdivider, run_deck, run_jobs, parts=PARTS):
    """Run the long record in parts under folder with the model card in it, return figures and comments.

    run_deck(name, folder) runs one deck and run_jobs runs named jobs side by side.
    """
    noise, sigma = noise_sequence(density, seed)
    size = CONVERSIONS // parts
    folders = [folder / f"part{index + 1}" for index in range(parts)]
    card = (folder / "model.param").read_text()
    for index, part in enumerate(folders):
        write_record_setup(part, noise, index * size, size, rdivider)
        (part / "model.param").write_text(card)
    times = run_jobs({f"{DECK} part {index + 1}": (lambda part=part: run_deck(DECK, part))
                      for index, part in enumerate(folders)})
    held = np.concatenate([samples(part / "record.txt", HELD, size) for part in folders])
    opened = np.concatenate([samples(part / "record.txt", OPENED, size) for part in folders])
    held_sinad, held_spur = sinad(held)
    opened_sinad, opened_spur = sinad(opened)
    comments = [
        f"record: {CONVERSIONS} conversions at {RATE / 1e6:g} MS/s in {parts} parts run side by "
        f"side, each led in by {LEAD} conversions, {CYCLES} sine periods, "
        f"acquisition {ACQUISITION * 1e9:g} ns, noise source {density * 1e9:.3g} nV/rtHz "
        f"at the input in steps of {NOISE_STEP * 1e9:g} ns ({sigma * 1e6:.3g} uV rms, seed {seed}); "
        "the noise is an estimate from .noise, and the switch's kT/C is left out because "
        "devices are silent in transient",
        f"sinad_db held as the switch starts to open, largest spur {held_spur:.4g} dBc",
        f"{opened_sinad:.4g} dB once the switch has opened, largest spur "
        f"{opened_spur:.4g} dBc, with the switch's charge injection"]
    return [("sinad_db", held_sinad)], comments, times
