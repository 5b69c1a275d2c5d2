import math
import re
from dataclasses import dataclass

import numpy as np

from piri.arrays import paired


def _sweep(frequency, values) -> tuple[np.ndarray, np.ndarray]:
    frequency, _ = paired(frequency, np.abs(values), ("frequency", "values"))
    values = np.asarray(values, dtype=complex)
    if np.any(np.diff(frequency) <= 0):
        raise FitError("frequency must be strictly increasing")
    return frequency, values

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
TABLE_POINTS = 27


class NetlistError(ValueError):
    pass


class FitError(ValueError):
    pass


def number(token: str) -> float:
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?\w*", token.strip().lower())
    if not match:
        raise NetlistError(f"not a SPICE number: {token!r}")
    value = float(match.group(1))
    return value * UNITS.get(match.group(2), 1.0)


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple[str, ...]
    model: str
    parameters: str


def subcircuit(text: str, name: str) -> list[str]:
    lines = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if inside and not line.startswith("*"):
            lines.append(line)
    raise NetlistError(f"no complete subcircuit {name} in the netlist")


def wiring(lines: list[str]) -> dict[str, float]:
    """Total wiring capacitance on each net, every coupling counted to AC ground."""
    totals: dict[str, float] = {}
    for line in lines:
        words = line.split()
        if words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise NetlistError(f"unparsed capacitor line: {line!r}")
        value = number(words[3])
        for net in words[1:3]:
            totals[net] = totals.get(net, 0.0) + value
    return totals


def devices(lines: list[str]) -> list[Device]:
    found = []
    for line in lines:
        words = line.split()
        if words[0][0] not in "xX":
            continue
        model_at = next((i for i, word in enumerate(words) if word.startswith("sky130_")), None)
        if model_at is None:
            raise NetlistError(f"device with no kit model: {line!r}")
        found.append(Device(words[0], tuple(words[1:model_at]), words[model_at], " ".join(words[model_at + 1:])))
    return found


def between(found: list[Device], first: str, second: str, kind: str) -> list[Device]:
    """Devices of a kind whose two signal terminals are the given nets, in either order."""
    return [
        device for device in found
        if kind in device.model and set(device.nodes[:2]) == {first, second}
    ]


ANONYMOUS = re.compile(r"net_\d")


def carve(lines: list[str], prefix: str, ports: dict[str, str], name: str, own: tuple[str, ...] = ()) -> str:
    """One drawn block cut from a flat extraction, as a subcircuit.

    Its devices are those on a net named prefix + its own name or named in own (ports that only
    this block's devices touch), and those that unnamed nets of the extraction (a segmented
    resistor's joints) chain to them. ports maps each port to the net it has in the extraction.
    A capacitor from the block to any other net goes to VSS.
    """
    nets = {net: port for port, net in ports.items()}
    found = [(line, device) for line in lines if line.split()[0][0] in "xX" for device in devices([line])]
    inside = {net for _, device in found for net in device.nodes if net.startswith(prefix) or net in own}
    if not inside:
        raise NetlistError(f"no net of {prefix.rstrip('_')} in the extraction")

    # grow the block through unnamed joints
    taken: set[str] = set()
    while True:
        grown = False
        for _, device in found:
            if device.name in taken or not any(net in inside for net in device.nodes):
                continue
            taken.add(device.name)
            for net in device.nodes:
                if net in inside or net in nets:
                    continue
                if not ANONYMOUS.match(net):
                    raise NetlistError(f"a device of {prefix.rstrip('_')} reaches {net}, which is not one of its ports")
                inside.add(net)
                grown = True
        if not grown:
            break

    def rename(net, outside=None):
        if net in inside:
            return net[len(prefix):] if net.startswith(prefix) else net
        if net in nets:
            return nets[net]
        return outside

    body = []
    for _, device in found:
        if device.name in taken:
            nodes = " ".join(rename(net) for net in device.nodes)
            body.append(f"{device.name} {nodes} {device.model} {device.parameters}".rstrip())
    for line in lines:
        words = line.split()
        if words[0][0] in "cC" and any(net in inside for net in words[1:3]):
            first, second = (rename(net, "VSS") for net in words[1:3])
            if first != second:
                body.append(f"{words[0]} {first} {second} {words[3]}")
    header = f".subckt {name} " + " ".join(ports)
    return "\n".join([header, *body, f".ends {name}"]) + "\n"


def conductance_table(rows: list[tuple[int, float, float]], start: float, step: float) -> list[float]:
    """Quad conductances at the model's control points, from (index, control, conductance) rows."""
    if len(rows) != TABLE_POINTS:
        raise FitError(f"the table needs {TABLE_POINTS} points, got {len(rows)}")
    table = [math.nan] * TABLE_POINTS
    for index, control, conductance in rows:
        if not 0 <= index < TABLE_POINTS:
            raise FitError(f"table index {index} out of range")
        if abs(control - (start + index * step)) > 1e-6:
            raise FitError(f"point {index} was simulated at {control} V, not {start + index * step:.3f} V")
        if not math.isfinite(conductance):
            raise FitError(f"point {index} has conductance {conductance}")
        table[index] = abs(conductance)
    if any(math.isnan(value) for value in table):
        raise FitError("the table has a missing point")
    return table


def nonlinear_tables(
    rows: list[tuple[int, float, float, float, float]], start: float, step: float, amplitude: float
) -> tuple[list[float], list[float]]:
    """a and k of i = g v (1 + a v - k v^2) at each control point, from a tone's harmonics.

    With v = A sin(wt) the current holds g (A - 3 k A^3 / 4) sin(wt), -g a A^2 / 2 cos(2wt) and
    g k A^3 / 4 sin(3wt). Rows give the first sine, the second cosine and the third sine terms.
    """
    firsts = conductance_table([(index, control, first) for index, control, first, _, _ in rows], start, step)
    signs = {index: math.copysign(1.0, first) for index, _, first, _, _ in rows}
    quadratic, cubic = [math.nan] * TABLE_POINTS, [math.nan] * TABLE_POINTS
    for index, _, first, second, third in rows:
        if not (math.isfinite(second) and math.isfinite(third)):
            raise FitError(f"point {index} has harmonics {second} and {third}")
        if firsts[index] == 0:
            raise FitError(f"point {index} carries no current at the tone")
        ratio_second = signs[index] * second / firsts[index]
        ratio_third = signs[index] * third / firsts[index]
        cubic[index] = 4 * ratio_third / (amplitude**2 * (1 + 3 * ratio_third))
        quadratic[index] = -2 * ratio_second * (1 - 3 * cubic[index] * amplitude**2 / 4) / amplitude
    return quadratic, cubic


def delay(frequency, transfer, f_low: float, f_high: float) -> tuple[float, float]:
    """Gain and first-order delay of a transfer near unity, from its phase between f_low and f_high.

    The phase is taken as -2 pi f t, a least-squares line through the origin, and the gain as
    the mean magnitude over the band.
    """
    frequency, transfer = _sweep(frequency, transfer)
    band = (frequency >= f_low) & (frequency <= f_high)
    if np.count_nonzero(band) < 3:
        raise FitError(f"fewer than three points between {f_low} and {f_high} Hz")
    omega = 2 * math.pi * frequency[band]
    phase = np.angle(transfer[band])
    if np.any(np.abs(phase) > 0.5):
        raise FitError("the transfer is not near unity phase in the band; its sign may be wrong")
    gain = float(np.mean(np.abs(transfer[band])))
    time = float(-np.sum(omega * phase) / np.sum(omega * omega))
    return gain, time


def at(frequency, values, point: float) -> complex:
    frequency, values = _sweep(frequency, values)
    if not frequency[0] <= point <= frequency[-1]:
        raise FitError(f"{point} Hz is outside the sweep")
    return complex(np.interp(point, frequency, values.real) + 1j * np.interp(point, frequency, values.imag))


def white_and_flicker(frequency, density, f_white: float, f_flicker: float) -> tuple[float, float]:
    """White density and 1/f corner of a noise density, from its value at two frequencies."""
    low = at(frequency, np.asarray(density, dtype=complex), f_flicker).real
    high = at(frequency, np.asarray(density, dtype=complex), f_white).real
    if not (low > 0 and high > 0):
        raise FitError("noise density must be positive")
    # density^2 = white^2 (1 + corner / f), two equations in white and corner
    power_low, power_high = low * low, high * high
    corner = max(0.0, (power_low - power_high) / (power_high / f_flicker - power_low / f_white))
    white = math.sqrt(power_high / (1 + corner / f_white))
    return white, corner


def split_noise(current_low: float, current_high: float, load_low: float, load_high: float) -> tuple[float, float]:
    """Z current noise and X voltage noise from the Z noise with two X loads.

    in_z^2 + (e_x / R)^2 is the Z noise with R on X, so two loads give both terms.
    """
    a = 1 / load_low**2
    b = 1 / load_high**2
    voltage_power = (current_low**2 - current_high**2) / (a - b)
    current_power = current_high**2 - voltage_power * b
    return math.sqrt(max(current_power, 0.0)), math.sqrt(max(voltage_power, 0.0))


def model_card(name: str, parameters: dict[str, float]) -> str:
    for key, value in parameters.items():
        if not math.isfinite(value):
            raise FitError(f"model parameter {key} is {value}")
    words = [f"{key}={value:.8g}" for key, value in parameters.items()]
    lines = [f".model {name} bpf_model"]
    for start in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[start:start + 6]))
    return "\n".join(lines) + "\n"
