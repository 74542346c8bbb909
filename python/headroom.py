from dataclasses import dataclass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str  # nmos or pmos
    drain: str
    gate: str
    source: str
    bulk: str
    length: float  # um


@dataclass(frozen=True)
class Margin:
    device: str
    vds: float  # V, magnitude
    vgs: float
    vsb: float
    vdsat: float
    margin: float  # V, vds - vdsat


def _net(nets, name):
    if name == "vss":
        return 0.0
    if name not in nets:
        raise ValueError(f"net {name} is missing")
    return float(nets[name])


def margins(nets, devices, vdsat):
    """Vds - Vdsat of each device from its terminal voltages.

    nets maps net names to voltages (vss is 0 V). vdsat(kind, length, vgs,
    vsb, vds) gives the saturation voltage at a gate, body and drain bias, all
    as magnitudes. A device whose drain sits on the wrong side of its source is
    reported with a negative Vds and so a negative margin.
    """
    result = []
    for device in devices:
        if device.kind not in ("nmos", "pmos"):
            raise ValueError(f"{device.name}: kind {device.kind} is neither nmos nor pmos")
        sign = 1.0 if device.kind == "nmos" else -1.0
        drain, gate, source, bulk = (_net(nets, name) for name in
                                     (device.drain, device.gate, device.source, device.bulk))
        vds = sign * (drain - source)
        vgs = sign * (gate - source)
        vsb = sign * (source - bulk)
        saturation = vdsat(device.kind, device.length, vgs, vsb, vds)
        result.append(Margin(device.name, vds, vgs, vsb, saturation, vds - saturation))
    return result


def worst(found):
    if not found:
        raise ValueError("no devices")
    return min(found, key=lambda margin: margin.margin)
