from dataclasses import dataclass
from fnmatch import fnmatchcase

import numpy as np

from spicedata import read_raw

PLOTNAME = "Noise Spectral Density Curves"
SUM_TOLERANCE = 1e-4  # relative, parts against their total

# The element that each of the kit's subcircuits holds, which ngspice names its noise after
ELEMENTS = {"rppd": "nr1", "sg13_hv_nmos": "nsg13_hv_nmos", "sg13_hv_pmos": "nsg13_hv_pmos"}


@dataclass
class NoiseData:
    frequency: np.ndarray
    input: np.ndarray  # V^2/Hz, input-referred total
    output: np.ndarray  # V^2/Hz, output total
    devices: dict  # name -> V^2/Hz at the output
    terms: dict  # name -> list of (term, V^2/Hz at the output)


@dataclass
class NoiseReadout:
    frequency: float
    input_density: float  # V/rtHz, input-referred after exclusions
    gain: float  # output over input, magnitude
    devices: dict  # name -> V/rtHz at the output
    groups: dict = None  # (block, kind) -> (noisy names, silent names, V/rtHz at the output)


def _split(names):
    """Tell device totals from their terms (total name + '_' + term)."""
    totals = []
    for name in sorted(set(names), key=len):
        if not any(name.startswith(total + "_") for total in totals):
            totals.append(name)
    return totals


def _check_sum(label, parts, total):
    scale = np.maximum(np.abs(total), np.finfo(float).tiny)
    worst = np.max(np.abs(parts - total) / scale)
    if worst > SUM_TOLERANCE:
        raise ValueError(f"{label} differ from their total by {worst:.2%}")


def read_noise(path):
    """Read the noise1 plot written as an ASCII raw file with sqrnoise set."""
    plotname, variables = read_raw(path)
    if not plotname.startswith(PLOTNAME):
        raise ValueError(f"{path}: plot is '{plotname}', not the noise spectral densities")
    frequency = variables[0][2]
    if variables[0][0] != "frequency":
        raise ValueError(f"{path}: scale is {variables[0][0]}, not frequency")
    if frequency[0] <= 0:
        raise ValueError(f"{path}: frequency must be positive")

    vectors = {}
    contributions = []
    for name, kind, values in variables[1:]:
        if not kind.endswith("^2-density"):
            raise ValueError(
                f"{path}: {name} is of type {kind}, densities must be squared (set sqrnoise)")
        if np.any(values < 0):
            where = frequency[int(np.argmax(values < 0))]
            raise ValueError(f"{path}: {name} is negative at {where:.4g} Hz")
        if name.startswith("onoise_") and name != "onoise_spectrum":
            contributions.append((name[len("onoise_"):], values))
        elif name in vectors:
            raise ValueError(f"{path}: {name} appears twice")
        else:
            vectors[name] = values
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in vectors:
            raise ValueError(f"{path}: no {name}")
        if np.any(vectors[name] <= 0):
            raise ValueError(f"{path}: {name} is not positive everywhere")
    if not contributions:
        raise ValueError(
            f"{path}: no device contributions (the noise analysis needs a "
            "points-per-summary argument)")

    # DEVICE TOTALS AND TERMS
    totals = _split(name for name, _ in contributions)
    devices = {}
    terms = {name: [] for name in totals}
    for name, values in contributions:
        if name in totals and name not in devices:
            devices[name] = values
            continue
        owner = max((total for total in totals if name.startswith(total + "_")),
                    key=len, default=None)
        if owner is None:
            raise ValueError(f"{path}: contribution {name} appears twice")
        terms[owner].append((name[len(owner) + 1:], values))
    for name, parts in terms.items():
        if parts:
            _check_sum(f"{path}: terms of {name}", sum(values for _, values in parts),
                       devices[name])
    _check_sum(f"{path}: device densities", sum(devices.values()), vectors["onoise_spectrum"])

    return NoiseData(frequency=frequency, input=vectors["inoise_spectrum"],
                     output=vectors["onoise_spectrum"], devices=devices, terms=terms)


def interpolate(frequency, density, at):
    """Density at one frequency, straight lines on log-log axes."""
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(
            f"{at:.4g} Hz lies outside the sweep ({frequency[0]:.4g} to {frequency[-1]:.4g} Hz)")
    index = min(int(np.searchsorted(frequency, at, side="right")) - 1, len(frequency) - 2)
    f0, f1 = frequency[index], frequency[index + 1]
    d0, d1 = density[index], density[index + 1]
    if at == f0:
        return float(d0)
    if at == f1:
        return float(d1)
    if d0 <= 0 or d1 <= 0:
        return float(d0 + (d1 - d0) * (at - f0) / (f1 - f0))
    slope = np.log(d1 / d0) / np.log(f1 / f0)
    return float(d0 * (at / f0) ** slope)


def _match(devices, patterns, purpose):
    matched = []
    for pattern in patterns:
        found = [name for name in devices if fnmatchcase(name, pattern)]
        if not found:
            raise ValueError(f"no device matches '{pattern}' ({purpose})")
        matched.extend(name for name in found if name not in matched)
    return matched


def thermal_group(data, at, block, kind):
    """Devices of one kind inside one block, which together must make noise.

    Devices are found by the kit's element name under the block's instance
    path, so that extraction's renumbering does not matter. A device that is
    exactly silent at every frequency is a shorted dummy and is set aside.
    """
    if kind not in ELEMENTS:
        raise ValueError(f"unknown device kind '{kind}' (known: {', '.join(ELEMENTS)})")
    pattern = f"n.{block}.*.{ELEMENTS[kind]}"
    found = [name for name in data.devices if fnmatchcase(name, pattern)]
    if not found:
        raise ValueError(f"no {kind} inside {block} ({pattern})")
    silent = [name for name in found if not np.any(data.devices[name])]
    active = [name for name in found if name not in silent]
    values = {name: interpolate(data.frequency, data.devices[name], at) for name in active}
    below = [name for name, value in values.items() if value < 0]
    if below:
        raise ValueError(f"{below[0]} makes negative noise at {at:.4g} Hz")
    total = sum(values.values())
    if not total > 0:
        raise ValueError(f"the {kind} inside {block} make no noise at {at:.4g} Hz")
    return active, silent, float(np.sqrt(total))


def readout(data, at, exclude=(), thermal=()):
    """Input-referred density and device densities at one frequency.

    exclude names devices whose noise is taken out of the input-referred
    figure (the source resistor), by shell-style patterns on the device
    names, each of which must match. thermal lists (block, kind) pairs whose
    devices must make noise together (see thermal_group).
    """
    input_density = interpolate(data.frequency, data.input, at)
    output_density = interpolate(data.frequency, data.output, at)
    devices = {name: interpolate(data.frequency, values, at)
               for name, values in data.devices.items()}

    groups = {(block, kind): thermal_group(data, at, block, kind) for block, kind in thermal}
    excluded = sum(devices[name] for name in _match(devices, exclude, "excluded"))
    if excluded >= output_density:
        raise ValueError("excluded devices make all of the output noise")

    return NoiseReadout(
        frequency=at,
        input_density=float(np.sqrt(input_density * (output_density - excluded) / output_density)),
        gain=float(np.sqrt(output_density / input_density)),
        devices={name: float(np.sqrt(value)) for name, value in devices.items()},
        groups=groups)
