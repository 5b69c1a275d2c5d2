import re
from collections import defaultdict

import numpy as np

from piri import noise, raw
from benches.common import emit, read_table, run_folder

WINDOW = (2.5e-3, 3e-3)
SETTLED = 0.01
SUPPLY = "vdd"

# each kit device's terminals, in netlist order
MOS = ("d", "g", "s", "b")
DEVICES = {
    "sky130_fd_pr__nfet_g5v0d10v5": MOS,
    "sky130_fd_pr__pfet_g5v0d10v5": MOS,
    "sky130_fd_pr__res_high_po": ("r0", "r1", "b"),
    "sky130_fd_pr__cap_mim_m3_1": ("c0", "c1"),
}

# The extraction names a poly resistor by its width, a kit wrapper around the plain card.
WRAPPED = ("sky130_fd_pr__res_high_po_0p35", "sky130_fd_pr__res_high_po_1p41")
DEVICES.update({name: DEVICES["sky130_fd_pr__res_high_po"] for name in WRAPPED})


def netlist(paths):
    # subcircuit name to (ports, instances); the top level is under None
    found = noise.subcircuits("\n".join(path.read_text().lower() for path in paths))
    return {
        name or None: (ports, [(element.name, element.nets, element.model) for element in elements if element.name.startswith("x")])
        for name, (ports, elements) in found.items()
    }


def supply_terminals(cells):
    # every kit terminal on the supply net, with the leaf cell instance that holds it
    found = []

    def walk(cell, path, nets, owner):
        for name, pins, kind in cells[cell][1]:
            outer = [nets.get(pin, f"{path}.{pin}") for pin in pins]
            here = f"{path}.{name}" if path else name
            if kind in DEVICES:
                block = owner or "top"
                for terminal, net in zip(DEVICES[kind], outer):
                    if net == SUPPLY:
                        found.append((block, kind, here, terminal))
            elif kind in cells:
                inner_ports = cells[kind][0]
                if len(inner_ports) != len(outer):
                    raise SystemExit(f"{here} has {len(outer)} pins, {kind} has {len(inner_ports)} ports")
                inner = dict(zip(inner_ports, outer))
                walk(kind, here, inner, f"{kind}_{name}")
            else:
                raise SystemExit(f"{here} is a {kind}, which is neither a cell nor a kit device")

    walk(None, "", {SUPPLY: SUPPLY, "0": "0"}, None)
    return found


def average(plot, name):
    time = plot.scale
    inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
    return np.trapezoid(plot[name][inside], time[inside]) / (time[inside][-1] - time[inside][0])


def current_into(plot, kind, path, terminal):
    # Only the drain current of a MOS card is saved, and ngspice reports it in the direction the
    # channel conducts, whichever terminal the netlist names the drain, as the extraction does at
    # random. A channel can only take current out of the supply rail, so its magnitude is what the
    # supply terminal carries (gate and bulk currents are below a picoampere). A capacitor carries
    # none once settled.
    if kind.endswith("fet_g5v0d10v5"):
        if terminal not in ("d", "s"):
            return 0.0
        return abs(average(plot, f"i(@m.{path}.m{kind}[id])"))
    if kind in WRAPPED:
        kind, path = "sky130_fd_pr__res_high_po", f"{path}.x0"
    if kind == "sky130_fd_pr__res_high_po":
        if terminal == "r0":
            return average(plot, f"i(@r.{path}.rhead[i])")
        if terminal == "r1":
            return -average(plot, f"i(@r.{path}.rbody[i])")
    return 0.0


def main():
    folder = run_folder()
    figures = dict(read_table(folder / "idd.txt"))
    early, late = float(figures["idd_early_ua"]), float(figures["idd_ua"])
    if abs(early / late - 1.0) > SETTLED:
        raise SystemExit(f"supply current still moves: {early:.4g} uA, then {late:.4g} uA")

    plot = raw.read_plot(folder / "idd.raw", "Transient")
    cells = netlist([folder / "cells.spice", folder / "run.sp"])
    blocks = defaultdict(float)
    for block, kind, path, terminal in supply_terminals(cells):
        blocks[block] += current_into(plot, kind, path, terminal) * 1e6

    for block in sorted(blocks):
        emit(f"idd_{re.sub(r'[^a-z0-9]+', '_', block)}_ua", blocks[block])
    total = sum(blocks.values())
    emit("idd_blocks_ua", total)
    if abs(total / late - 1.0) > SETTLED:
        raise SystemExit(f"the blocks' currents add up to {total:.4g} uA against {late:.4g} uA from the supply")


if __name__ == "__main__":
    main()
