import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# LOOP RESPONSES
DC_GAIN = 1e4
POLE = 1e3  # Hz, dominant
SECOND_POLE = 20e6  # Hz
RESONANCE = 30e6  # Hz
QUALITY = 6.0

# STEP RESPONSES
RISE_EDGE = 100e-9
FALL_EDGE = 600e-9
STOP = 1100e-9
LOW, HIGH = 0.8, 1.8
WINDOW = 50e-9
TOLERANCE = 0.5e-3
SLOW_TAU, FAST_TAU = 13e-9, 9e-9

# NOISE
TEMPERATURE = 27.0
SOURCE = 50.0  # ohm
GAIN = 4.0
DIVIDER = 1000.0  # ohm
AMPLIFIER_WHITE = 6e-9  # V/rtHz at the input
CORNER = 20e3  # Hz, amplifier flicker corner
SWITCH = 2.0  # ohm


def two_pole(frequency, gain=DC_GAIN):
    return gain / ((1 + 1j * frequency / POLE) * (1 + 1j * frequency / SECOND_POLE))


def resonant(frequency, gain=DC_GAIN):
    ratio = frequency / RESONANCE
    return gain / (1 + 1j * frequency / POLE) / (1 - ratio ** 2 + 1j * ratio / QUALITY)


def thermal(resistance, celsius=TEMPERATURE):
    return 4 * BOLTZMANN * (celsius + KELVIN) * resistance


# WRITERS

def write_wrdata(path, names, columns):
    """Lay out columns as ngspice 45 wrdata does with wr_vecnames."""
    lines = [" " + "".join(f"{name:<15} " for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def write_vectors(path, scale_name, scale, vectors):
    names, columns = [scale_name], [scale]
    for name, values in vectors.items():
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values)
    write_wrdata(path, names, columns)


def write_raw(path, variables, kind="voltage^2-density",
              plotname="Noise Spectral Density Curves - (V^2 or A^2)/Hz"):
    """Lay out a real ASCII raw file as ngspice 45 writes it."""
    points = len(variables[0][1])
    lines = ["Title: synthetic noise case from make_cases.py",
             "Date: none",
             "Command: make_cases.py",
             f"Plotname: {plotname}",
             "Flags: real",
             f"No. Variables: {len(variables)}",
             f"No. Points: {points}",
             "Variables:"]
    for index, (name, _) in enumerate(variables):
        lines.append(f"\t{index}\t{name}\t{'frequency grid=3' if index == 0 else kind}")
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{variables[0][1][point]:.15e}")
        lines += [f"\t{values[point]:.15e}" for _, values in variables[1:]]
    path.write_text("\n".join(lines) + "\n\n")


# CASES

def loop_cases(folder):
    coarse = np.logspace(0, 10, 201)
    fine = np.logspace(0, 10, 1001)
    cases = {"loop_two_pole": (coarse, two_pole(coarse)),
             "loop_half_gain": (coarse, two_pole(coarse, DC_GAIN / 2)),
             "loop_inverted": (coarse, -two_pole(coarse)),
             "loop_resonant": (fine, resonant(fine))}
    for name, (frequency, loop) in cases.items():
        (folder / name).mkdir(exist_ok=True)
        write_vectors(folder / name / "loop.txt", "frequency", frequency, {"t": loop})


def step_record(rise_tau, fall_tau, rise_first=True):
    """Two exponential steps on a grid that is fine after each edge."""
    pieces = [np.linspace(0, RISE_EDGE, 21)]
    for edge, stop in ((RISE_EDGE, FALL_EDGE), (FALL_EDGE, STOP)):
        pieces.append(edge + np.geomspace(0.05e-9, stop - edge, 600))
    time = np.unique(np.concatenate(pieces))

    if rise_first:
        levels, taus = (LOW, HIGH, LOW), (rise_tau, fall_tau)
    else:
        levels, taus = (HIGH, LOW, HIGH), (fall_tau, rise_tau)
    value = np.full_like(time, levels[0])
    start = levels[0]
    for edge, stop, target, tau in ((RISE_EDGE, FALL_EDGE, levels[1], taus[0]),
                                    (FALL_EDGE, np.inf, levels[2], taus[1])):
        during = (time > edge) & (time <= stop)
        value[during] = target + (start - target) * np.exp(-(time[during] - edge) / tau)
        start = target + (start - target) * np.exp(-(FALL_EDGE - edge) / tau)
    return time, value


def settle_cases(folder):
    cases = {"settle_slow_rise": (SLOW_TAU, FAST_TAU, True),
             "settle_slow_fall": (FAST_TAU, SLOW_TAU, True),
             "settle_swapped": (SLOW_TAU, FAST_TAU, False)}
    for name, (rise_tau, fall_tau, rise_first) in cases.items():
        (folder / name).mkdir(exist_ok=True)
        time, value = step_record(rise_tau, fall_tau, rise_first)
        write_vectors(folder / name / "settle.txt", "time", time, {"v(out)": value})
        (folder / name / "settle.par").write_text(
            f"rise_edge = {RISE_EDGE:.6E}\nfall_edge = {FALL_EDGE:.6E}\n"
            f"window = {WINDOW}\ntolerance = {TOLERANCE}\n")


def noise_variables(frequency):
    """A gain-of-4 amplifier with a 50 ohm source, divider and switch.

    Densities are squared and referred to the output. The divider makes
    thermal noise only, the amplifier white noise plus 1/f noise.
    """
    source = np.full_like(frequency, thermal(SOURCE) * GAIN ** 2)
    divider_body = np.full_like(frequency, thermal(DIVIDER) * GAIN ** 2)
    divider_flicker = 1e-18 * (1e3 / frequency)
    switch = np.full_like(frequency, thermal(SWITCH) * GAIN ** 2)
    white = AMPLIFIER_WHITE ** 2 * GAIN ** 2
    flicker_one = white * CORNER / frequency / 2
    flicker_two = white * CORNER / frequency / 2
    amplifier = np.full_like(frequency, white) + flicker_one + flicker_two
    divider = divider_body + divider_flicker
    output = source + divider + switch + amplifier
    return [
        ("frequency", frequency),
        ("inoise_spectrum", output / GAIN ** 2),
        ("onoise_n.xamp.xm1.nsg13_hv_nmos", amplifier),
        ("onoise_n.xamp.xm1.nsg13_hv_nmos_flicker", flicker_one),
        ("onoise_n.xamp.xm1.nsg13_hv_nmos_flicker", flicker_two),
        ("onoise_n.xamp.xm1.nsg13_hv_nmos_idid", np.full_like(frequency, white)),
        ("onoise_n.xdiv.xrf.nr1", divider),
        ("onoise_n.xdiv.xrf.nr1_body 1/f noise", divider_flicker),
        ("onoise_n.xdiv.xrf.nr1_body thermal noise", divider_body),
        ("onoise_n.xdiv.xsw.nsg13_hv_nmos", switch),
        ("onoise_n.xdiv.xsw.nsg13_hv_nmos_idid", switch),
        ("onoise_rs", source),
        ("onoise_rs_1overf", np.zeros_like(frequency)),
        ("onoise_rs_thermal", source),
        ("onoise_spectrum", output),
    ]


def noise_cases(folder):
    frequency = np.logspace(3, 7, 13)
    good = noise_variables(frequency)
    flicker = dict(good)["onoise_n.xdiv.xrf.nr1_body 1/f noise"]
    switch = dict(good)["onoise_n.xdiv.xsw.nsg13_hv_nmos"]

    def variant(name, variables, **options):
        (folder / name).mkdir(exist_ok=True)
        write_raw(folder / name / "noise.raw", variables, **options)

    def changed(changes):
        return [(name, changes.get(name, lambda values: values)(values))
                for name, values in good]

    variant("noise_good", good)
    variant("noise_unsquared", good, kind="voltage-density",
            plotname="Noise Spectral Density Curves")
    variant("noise_no_devices", [item for item in good if not item[0].startswith("onoise_")
                                 or item[0] == "onoise_spectrum"])
    variant("noise_missing_device", [item for item in good if "xsw" not in item[0]])

    # negative rppd flicker term, totals kept consistent
    variant("noise_negative", changed({
        "onoise_n.xdiv.xrf.nr1_body 1/f noise": lambda values: -values,
        "onoise_n.xdiv.xrf.nr1": lambda values: values - 2 * flicker,
        "onoise_spectrum": lambda values: values - 2 * flicker}))

    # switch that makes no noise, totals kept consistent
    variant("noise_silent_switch", changed({
        "onoise_n.xdiv.xsw.nsg13_hv_nmos": lambda values: 0 * values,
        "onoise_n.xdiv.xsw.nsg13_hv_nmos_idid": lambda values: 0 * values,
        "onoise_spectrum": lambda values: values - switch,
        "inoise_spectrum": lambda values: values - switch / GAIN ** 2}))


def garbled_cases(folder):
    folder = folder / "garbled"
    folder.mkdir(exist_ok=True)
    frequency = np.logspace(0, 10, 41)
    good = folder / "good.txt"
    write_vectors(good, "frequency", frequency, {"t": two_pole(frequency)})
    lines = good.read_text().splitlines()

    def variant(name, body):
        (folder / name).write_text(body)

    variant("empty.txt", "")
    variant("no_header.txt", "\n".join(lines[1:]) + "\n")
    variant("truncated_row.txt", "\n".join(lines[:20] + [lines[20][:40]] + lines[21:]) + "\n")
    variant("short_row.txt", "\n".join(lines[:20] + [lines[20][:30]] + lines[21:]) + "\n")
    variant("truncated_end.txt", "\n".join(lines[:-1] + [lines[-1][:-8]]))
    variant("word.txt", "\n".join(lines[:12] + [lines[12].replace(lines[12].split()[1], "error")]
                                  + lines[13:]) + "\n")
    variant("nan.txt", "\n".join(lines[:12] + [lines[12].replace(lines[12].split()[2], "nan")]
                                 + lines[13:]) + "\n")
    variant("inf.txt", "\n".join(lines[:12] + [lines[12].replace(lines[12].split()[1], "-inf")]
                                 + lines[13:]) + "\n")
    variant("backwards.txt", "\n".join(lines[:12] + [lines[13], lines[12]] + lines[14:]) + "\n")
    variant("wrong_header.txt", "\n".join([lines[0].replace(" t ", " x ", 1)] + lines[1:]) + "\n")
    variant("few_points.txt", "\n".join(lines[:4]) + "\n")
    variant("blank_line.txt", "\n".join(lines[:12] + [""] + lines[12:]) + "\n")


def main(folder):
    folder.mkdir(parents=True, exist_ok=True)
    loop_cases(folder)
    settle_cases(folder)
    noise_cases(folder)
    garbled_cases(folder)


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent)
