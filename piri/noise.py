import dataclasses
import math
import re

import numpy as np


class NoiseShareError(ValueError):
    pass


# ngspice rounds the last point of a decade sweep (1 MHz is written as 999999.9999999994 Hz),
# so a band end this close to the sweep end is taken as the sweep end.
_END_TOLERANCE = 1e-9


def _band(frequency, f_start, f_stop) -> tuple[np.ndarray, float, float]:
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2:
        raise ValueError("frequency must be a 1-D array of at least 2 points")
    if not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0.0):
        raise ValueError("frequency must be finite and strictly increasing")
    if not (math.isfinite(f_start) and math.isfinite(f_stop)) or not f_start < f_stop:
        raise ValueError(f"band needs f_start < f_stop, got {f_start} and {f_stop}")
    low = frequency[0] * (1.0 - _END_TOLERANCE)
    high = frequency[-1] * (1.0 + _END_TOLERANCE)
    if f_start < low or f_stop > high:
        raise ValueError(
            f"band {f_start:.6g} to {f_stop:.6g} Hz is outside the data {frequency[0]:.6g} to {frequency[-1]:.6g} Hz"
        )
    return frequency, max(f_start, frequency[0]), min(f_stop, frequency[-1])


def _integrate(frequency, power, f_start, f_stop) -> float:
    inside = (frequency > f_start) & (frequency < f_stop)
    ends = np.interp([f_start, f_stop], frequency, power)
    grid = np.concatenate(([f_start], frequency[inside], [f_stop]))
    values = np.concatenate((ends[:1], power[inside], ends[1:]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def integrated(frequency, density, f_start: float, f_stop: float) -> float:
    frequency, f_start, f_stop = _band(frequency, f_start, f_stop)
    density = np.asarray(density, dtype=float)
    if density.shape != frequency.shape:
        raise ValueError(f"density {density.shape} does not match frequency {frequency.shape}")
    if not np.all(np.isfinite(density)) or np.any(density < 0.0):
        raise ValueError("noise density must be finite and not negative")
    return math.sqrt(_integrate(frequency, density**2, f_start, f_stop))


def shares(contributions: dict, frequency, f_start: float, f_stop: float) -> dict[str, float]:
    if not contributions:
        raise NoiseShareError("no noise contribution given")
    frequency, f_start, f_stop = _band(frequency, f_start, f_stop)

    result = {}
    for name, density in contributions.items():
        density = np.asarray(density, dtype=float)
        if density.shape != frequency.shape:
            raise ValueError(f"{name}: density {density.shape} does not match frequency {frequency.shape}")
        if not np.all(np.isfinite(density)) or np.any(density < 0.0):
            raise NoiseShareError(f"{name}: noise density is negative or not a number")
        result[name] = math.sqrt(_integrate(frequency, density**2, f_start, f_stop))
    return result


# placing the shares of an extracted netlist

_KIT_SIZE = re.compile(r"_\d+p\d+$")


@dataclasses.dataclass
class Element:
    name: str
    nets: list
    model: str


def subcircuits(text: str) -> dict[str, tuple[list, list]]:
    """{name: (ports, elements)} of every .subckt in a SPICE text, names lower-case, nets as written.
    The elements outside any .subckt (and outside .control) go under the name ""."""
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, current, control = {"": ([], [])}, None, False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        target = current if current is not None else found[""]
        if head in (".control", ".endc"):
            control = head == ".control"
        elif control:
            continue
        elif head == ".subckt":
            current = found[words[1].lower()] = ([word for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            current = None
        elif head[0] in "xmrc" and not head.startswith("."):
            bare = [word for word in words[1:] if "=" not in word]
            if head[0] == "x":
                target[1].append(Element(head, bare[:-1], bare[-1].lower()))
            elif head[0] == "m":
                target[1].append(Element(head, bare[:4], bare[4].lower()))
            else:
                target[1].append(Element(head, bare[:2], ""))
    return found


def flatten(cells: dict, top: str, prefix: str = "", nets: dict | None = None) -> list[Element]:
    """Kit devices of top, named by their instance path (xa1.xmpb) and on nets named as signoff's
    extraction names them (xa1_g), so that the two netlists can be compared."""
    ports, elements = cells[top.lower()]
    nets = nets if nets is not None else {port: port for port in ports}
    devices = []
    for element in elements:
        local = [nets.get(net, prefix.replace(".", "_") + net) for net in element.nets]
        if element.model and element.model in cells:
            inner = dict(zip(cells[element.model][0], local))
            devices += flatten(cells, element.model, prefix + element.name + ".", inner)
        else:
            devices.append(Element(prefix + element.name, local, element.model))
    return devices


def _terminals(device: Element) -> tuple[str, list]:
    """A device's kind and its (role, net) pairs; drain and source share a role, as do resistor ends."""
    model = _KIT_SIZE.sub("", device.model)
    nets = [net.lower() for net in device.nets]
    if "fet" in model:
        return model, [("g", nets[1]), ("ds", nets[0]), ("ds", nets[2]), ("b", nets[3])]
    if "res" in model:
        return model, [("end", net) for net in nets[:2]] + [("b", net) for net in nets[2:3]]
    if "cap" in model:
        return model, [("top", nets[0]), ("bottom", nets[1])]
    return model, [("pin", net) for net in nets]


def _groups(devices: list[Element], known: set) -> dict:
    """{signature: [device names]}: devices joined through nets that the other netlist lacks, each group
    keyed by its kinds and the (role, net) pairs it shows on the nets that both netlists hold."""
    parent = {device.name: device.name for device in devices}

    def root(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    first = {}
    for device in devices:
        for _, net in _terminals(device)[1]:
            if net not in known:
                if net in first:
                    parent[root(device.name)] = root(first[net])
                else:
                    first[net] = device.name
    members = {}
    for device in devices:
        members.setdefault(root(device.name), []).append(device)
    groups = {}
    for parts in members.values():
        kinds = frozenset(_terminals(device)[0] for device in parts)
        shown = frozenset((kind, role, net) for device in parts for kind in [_terminals(device)[0]]
                          for role, net in _terminals(device)[1] if net in known)
        groups.setdefault((kinds, shown), []).extend(device.name for device in parts)
    return groups


def place(extracted: list[Element], schematic: list[Element]) -> dict[str, str | None]:
    """{extracted device: the schematic device or devices it stands for, joined by '+'}, or None where
    no schematic device has the same kind on the same nets. Wiring elements, which have no model, take no part."""
    extracted = [device for device in extracted if device.model]
    schematic = [device for device in schematic if device.model]
    drawn_nets = {net.lower() for device in extracted for net in device.nets}
    wanted_nets = {net.lower() for device in schematic for net in device.nets}
    wanted = _groups(schematic, drawn_nets)
    drawn = _groups(extracted, wanted_nets)
    placed = {}
    for signature, names in drawn.items():
        label = "+".join(wanted[signature]) if signature in wanted else None
        for name in names:
            placed[name] = label
    return placed


def device_path(name: str, cells: dict, top: dict) -> list[str]:
    """The instance path of the device that an ngspice noise entry (its name after 'onoise.' or
    'onoise_') belongs to, without the kit's inner parts: m.xdut.xcore.x277.msky130_fd_pr__nfet_g5v0d10v5
    is xdut, xcore, x277. top holds the deck's own elements by name, cells its subcircuits."""
    parts = name.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    path, instances = [], top
    for part in parts:
        element = instances.get(part.lower())
        path.append(part.lower())
        if element is None or not element.model or element.model not in cells:
            break
        instances = {inner.name: inner for inner in cells[element.model][1]}
    return path
