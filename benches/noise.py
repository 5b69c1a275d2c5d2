import os
import re
from pathlib import Path

import numpy as np

from piri import noise, raw
from benches.common import emit, run_folder, trimmed

# a device's own total is the entry without a component suffix
COMPONENT = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_(1overf|thermal))$")

CELLS = Path(__file__).resolve().parent.parent / "cells"

# Each CFOA device by the block whose noise it makes. The bias sources are the devices whose gates
# the bias lines drive into a signal node; a low-pass on their gates leaves their own channel noise.
CFOA_BLOCKS = {
    "Z mirrors": "xrp1 xrp2 xmp1 xmp2 xmpc1 xmpc2 xmpf xrn1 xrn2 xmn1 xmn2 xmnc1 xmnc2 xmnd xcd xce",
    "bias lines": "xmrn xmbn xmrp xmrpc xmbp xmfk xmsk xmra xmkr xmna xmnm xmpa xrpa "
                  + " ".join(f"xcpa{unit}" for unit in range(1, 17)),
    "bias sources": "xmpb xmns xmno xmsa xmsaw xmsb xmsbw",
    "followers": "xmfa xmca xmfb xmxn xmxp xmxpc xmfaw xmcaw xmfbw xmwn xmwp xmwnc xmwpc",
}
CFOA = {device: block for block, names in CFOA_BLOCKS.items() for device in names.split()}

# the core's own devices and the blocks around it, by instance name
CORE = [(r"xa\d", None), (r"xr\d", "quads"), (r"xr\df\d+", "floors"), (r"xg\d", "gate drives"),
        (r"xl", "phase leads"), (r"xc\du\d+", "integrating capacitors")]
OUTSIDE = {"xbias": "bias", "xvcm": "vcmgen", "xlbias": "phase leads"}


def block_of(label):
    """The block of one share's device, from the first schematic device that its label names."""
    if label.startswith("unplaced "):
        return "unplaced"
    parts = label.split("+")[0].split(".")
    if parts[0] != "xdut":
        return "bench"
    if parts[1] in OUTSIDE:
        return OUTSIDE[parts[1]]
    if parts[1] != "xcore" or len(parts) < 3:
        return "other"
    for pattern, block in CORE:
        if re.fullmatch(pattern, parts[2]):
            return block or CFOA.get(parts[3] if len(parts) > 3 else "", "other CFOA devices")
    return "other"


def shown(label):
    """A label without the bench's own instance path, a long series chain by its first and last device."""
    names = [name.removeprefix("xdut.").removeprefix("xcore.") for name in label.split("+")]
    if len(names) > 4:
        return f"{names[0]}+...+{names[-1]} ({len(names)} devices)"
    return "+".join(names)


def labels_of(paths, cells, schematic):
    """{device path: a label naming its schematic device}. A device of an extracted cell is placed by
    the schematic device with the same kind on the same nets; one that matches none is 'unplaced',
    with its nets."""
    places = {}
    labels = {}
    for path in paths:
        label = ".".join(path)
        if len(path) > 1:
            parent = _cell_of(path[:-1], cells)
            wanted = schematic.get(parent)
            if wanted is not None and path[-1] not in {element.name for element in wanted[1]}:
                if parent not in places:
                    drawn = noise.flatten(cells, parent)
                    places[parent] = noise.place(drawn, noise.flatten(schematic, parent)), {one.name: one for one in drawn}
                found, drawn = places[parent]
                prefix = ".".join(path[:-1])
                if found.get(path[-1]):
                    label = f"{prefix}.{found[path[-1]].replace('+', '+' + prefix + '.')}"
                else:
                    label = f"unplaced {label} on {' '.join(drawn[path[-1]].nets)}"
        labels[path] = label
    return labels


def _cell_of(path, cells):
    """The subcircuit that the instance path names."""
    instances = {element.name: element for element in cells[""][1]}
    model = ""
    for part in path:
        model = instances[part].model
        instances = {element.name: element for element in cells[model][1]}
    return model


def by_device(shares, cells, schematic):
    """{label: noise power} with each ngspice entry added to its schematic device: a resistor's body
    and heads, and a device's fingers and segments, become one share. Nothing is dropped."""
    top = {element.name: element for element in cells[""][1]}
    paths = {name: tuple(noise.device_path(name, cells, top)) for name in shares}
    labels = labels_of(set(paths.values()), cells, schematic)
    power = {}
    for name, value in shares.items():
        label = labels[paths[name]]
        power[label] = power.get(label, 0.0) + value**2
    return power


def main():
    folder = run_folder()
    peak = trimmed(folder / "noise_ac.raw", f0=20e3, bandwidth=4e3)
    emit("f0_hz", peak.f0)
    emit("bw_hz", peak.bandwidth)

    plot = raw.read_plot(folder / "noise.raw", "Noise Spectral Density")
    frequency = plot.scale
    total = noise.integrated(frequency, plot["onoise_spectrum"], 1e3, 100e3)
    emit("vn_out_uv", total * 1e6)

    entries = {
        name: plot[name]
        for name in plot.variables
        if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum" and not COMPONENT.search(name)
    }
    shares = noise.shares(entries, frequency, 1e3, 100e3)

    # the shares must add up to the total, or a device was missed
    summed = float(np.sqrt(sum(value**2 for value in shares.values())))
    if abs(summed / total - 1) > 0.02:
        raise SystemExit(f"device shares add up to {summed:.4g} V against a total of {total:.4g} V")

    # each share by its schematic device
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", folder / "cells.spice"))
    cells = noise.subcircuits((folder / "run.sp").read_text() + "\n" + netlist.read_text())
    schematic = noise.subcircuits("\n".join(path.read_text() for path in sorted(CELLS.glob("*.spice"))))
    power = by_device({name[len("onoise."):]: value for name, value in shares.items()}, cells, schematic)

    blocks = {}
    for label, value in power.items():
        block = block_of(label)
        blocks[block] = blocks.get(block, 0.0) + value
    for block, value in sorted(blocks.items(), key=lambda item: -item[1]):
        print(f"block {block} = {np.sqrt(value) * 1e6:.4g} uV, {100 * value / summed**2:.1f}% of the power")
    for label, value in sorted(power.items(), key=lambda item: -item[1]):
        print(f"share {shown(label)} ({block_of(label)}) = {np.sqrt(value) * 1e6:.4g} uV")


if __name__ == "__main__":
    main()
