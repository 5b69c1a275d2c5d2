import math
import pathlib
import sys

import klayout.db as db

from parts import (GAP, GAP_WELL, M1_WIDTH, M3_WIDTH, TRACK, TRACK_PITCH, Canvas, Capacitor, Group, Kit,
                   Resistor, Strip, snap)

CELLS = pathlib.Path(__file__).resolve().parent.parent / "cells"
PORTS = "IN OUT VCM VREF VFP VFN VBP VBN NB PB VDD VSS".split()

# widest finger, longest resistor segment, widest row
FINGER_MAX = 10.0
SEGMENT_MAX = 40.0
ROW_WIDTH = 700.0

# The gate-drive lines take segments about as tall as the capacitor arrays, so that both share rows.
SEGMENT_LONG = 105.0

# an element joins the first row with room that it makes at most this much taller
ROW_GROWTH = 1.25

# clearance between a row and the tracks of its channel, and the pitch of the net spines on met3
CHANNEL_MARGIN = 1.5
SPINE_PITCH = 0.8


def read_cells():
    cells = {}
    for path in sorted(CELLS.glob("*.spice")):
        lines = []
        for raw in path.read_text().splitlines():
            raw = raw.split(";")[0].strip()
            if not raw or raw.startswith("*"):
                continue
            if raw.startswith("+"):
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        name = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1]
                cells[name] = (words[2:], [])
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0] in "xX":
                nets = [word for word in words[1:] if "=" not in word]
                params = dict(word.split("=") for word in words[1:] if "=" in word)
                cells[name][1].append((words[0], nets[:-1], nets[-1], {key: float(value) for key, value in params.items()}))
            elif name and words[0][0] in "cC":
                continue
    return cells


def flatten(cells, name, prefix="", nets=None):
    ports, instances = cells[name]
    nets = nets or {port: port for port in ports}
    devices = []
    for instance, pins, model, params in instances:
        local = [nets.get(pin, prefix + pin) for pin in pins]
        if model in cells:
            devices += flatten(cells, model, prefix + instance + "_", dict(zip(cells[model][0], local)))
        else:
            devices.append((prefix + instance, model, local, params))
    return devices


def fingers_of(width):
    """The fewest fingers no wider than FINGER_MAX, each on the 10 nm grid."""
    count = max(1, math.ceil(width / FINGER_MAX - 1e-9))
    while abs(width * 100 / count - round(width * 100 / count)) > 1e-6:
        count += 1
    return count, round(width / count, 2)


def chain(devices):
    """Fingers of devices with one gate ordered so that neighbours share a stripe, the devices taking turns."""
    left = {name: count for name, count, _ in devices}
    ends = {name: (drain, source) for name, _, (drain, source) in devices}
    strips = []
    while any(left.values()):
        name = max(left, key=left.get)
        drain, source = ends[name]
        row = [(name, drain, source)]
        left[name] -= 1
        last = name
        while True:
            stripe = row[-1][2]
            options = [other for other in left if left[other] and stripe in ends[other]]
            if not options:
                break
            options.sort(key=lambda other: (other == last, -left[other]))
            other = options[0]
            drain, source = ends[other]
            row.append((other, drain, source) if drain == stripe else (other, source, drain))
            left[other] -= 1
            last = other
        strips.append(row)
    return strips


def strips_of(kit, devices, gate_key, dummies):
    """One generated strip for each chain of fingers of equal gate, length and finger width."""
    sets = {}
    for name, model, (drain, gate, source, body), params in devices:
        count, width = fingers_of(params["w"])
        sets.setdefault((gate, params["l"], width, model), []).append((name, count, (drain, source)))
    strips = []
    for (gate, length, width, model), members in sorted(sets.items(), key=gate_key):
        kind = "pfet" if "pfet" in model else "nfet"
        for row in chain(members):
            fingers = [(start, gate, end) for _, start, end in row]
            if dummies:
                fingers = [None] + fingers + [None]
            strips.append(Strip(kit, kind, width, length, fingers))
    return strips


def groups_of(kit, devices, dummies=False):
    """Devices of one block grouped by tap ring: nMOS on VSS, nMOS in a p-well of their body, pMOS in a well of their body."""
    rings = {}
    for device in devices:
        _, model, (_, _, _, body), _ = device
        if "pfet" in model:
            key = ("nwell", body)
        else:
            key = ("sub" if body == "VSS" else "dnw", body)
        rings.setdefault(key, []).append(device)
    groups = []
    for (kind, body), members in rings.items():
        groups.append(Group(kind, body, strips_of(kit, members, lambda item: item[0], dummies)))
    return groups


def serpentine(kit, ends, width, length, longest=SEGMENT_MAX):
    count = max(2, math.ceil(length / longest))
    count += count % 2
    while abs(length * 100 / count - round(length * 100 / count)) > 1e-6:
        count += 2
    return Resistor(kit, ends, width, round(length / count, 2), count)


def passives(kit, devices, longest=SEGMENT_MAX):
    elements = []
    for name, model, nets, params in devices:
        if "res" in model:
            elements.append(serpentine(kit, nets[:2], params["w"], params["l"], longest))
        elif "cap" in model:
            elements.append(Capacitor(kit, nets[0], nets[1], params["w"], params["l"]))
    return elements


def quad_wells(kit, devices):
    """All quads in one p-well and one n-well a body net; quads that share a gate take turns finger by finger, dummies at both ends."""
    rings = {}
    for device in devices:
        rings.setdefault(("nwell" if "pfet" in device[1] else "dnw", device[2][3]), []).append(device)
    groups = []
    for (kind, body), members in sorted(rings.items()):
        gates = {}
        for device in members:
            gates.setdefault(device[2][1], []).append(device)
        strips = []
        for gate, shared in gates.items():
            if len({device[0].split("_")[0] for device in shared}) == 1:
                strips += strips_of(kit, shared, lambda item: item[0], True)
                continue
            turns = sorted(shared, key=lambda device: (device[0].split("_", 1)[1], device[0].split("_")[0]))
            singles = [strips_of(kit, [device], lambda item: item[0], False)[0] for device in turns]
            singles[0] = Strip(kit, singles[0].kind, singles[0].w, singles[0].l, [None] + singles[0].fingers)
            singles[-1] = Strip(kit, singles[-1].kind, singles[-1].w, singles[-1].l, singles[-1].fingers + [None])
            strips += singles
        groups.append(Group(kind, body, strips))
    return groups


def resistor_chains(kit, resistors, others):
    """Series chains of top-level resistors, each drawn as one serpentine."""
    used = [net for device in others for net in device[2]] + PORTS
    count = {}
    for device in resistors:
        for net in device[2][:2]:
            count[net] = count.get(net, 0) + 1
    chains = []
    for device in resistors:
        joined = [chain for chain in chains if any(count[net] == 2 and net not in used and net in chain[1] for net in device[2][:2])]
        merged = ([device], set(device[2][:2]))
        for chain in joined:
            chains.remove(chain)
            merged = (merged[0] + chain[0], merged[1] | chain[1])
        chains.append(merged)
    elements = []
    for parts, _ in chains:
        nets = [net for part in parts for net in part[2][:2]]
        ends = [net for net in nets if nets.count(net) == 1]
        elements.append(serpentine(kit, ends, parts[0][3]["w"], sum(part[3]["l"] for part in parts)))
    return elements


def plan(kit, cells, devices):
    """Elements of the core in drawing order, each block's own together."""
    kinds = {instance: model for instance, _, model, _ in cells["bpf_core"][1]}
    blocks = {}
    for device in devices:
        blocks.setdefault(device[0].split("_")[0], []).append(device)

    def mos(block):
        return [device for device in block if "fet" in device[1]]

    elements = []

    # the CFOAs
    for name, model in kinds.items():
        if model == "cfoa":
            elements += groups_of(kit, mos(blocks[name])) + passives(kit, blocks[name])

    # quads, then their floors and the phase-lead resistors
    quads = [device for name, model in kinds.items() if model.startswith("quad") for device in blocks[name]]
    elements += quad_wells(kit, quads)
    top = [device for name, model in kinds.items() if model not in cells for device in blocks[name]]
    resistors = [device for device in top if "res" in device[1]]
    elements += resistor_chains(kit, resistors, [device for device in devices if device not in resistors])

    # C1 and C2, each an array of units ten wide
    plates = {}
    for device in top:
        if "cap" in device[1]:
            plates.setdefault((device[2][0], device[2][1], device[3]["w"], device[3]["l"]), []).append(device)
    for (plate, bottom, width, length), units in plates.items():
        across = 10 if len(units) % 10 == 0 else len(units)
        elements.append(Capacitor(kit, plate, bottom, width, length, across, len(units) // across))

    # gate drive, any other block and any transistor of the core's own
    elements += groups_of(kit, mos(top))
    for name, model in kinds.items():
        if model in cells and model != "cfoa" and not model.startswith("quad"):
            elements += groups_of(kit, mos(blocks[name])) + passives(kit, blocks[name], SEGMENT_LONG)
    return elements


def assign_tracks(spans):
    """Left-edge packing of net spans onto channel tracks."""
    tracks, ends = {}, []
    for net, (x1, x2) in sorted(spans.items(), key=lambda item: item[1][0]):
        for index, end in enumerate(ends):
            if end + 1.0 < x1:
                ends[index] = x2
                tracks[net] = index
                break
        else:
            tracks[net] = len(ends)
            ends.append(x2)
    return tracks, len(ends)


def draw(gds):
    cells = read_cells()
    devices = flatten(cells, "bpf_core")
    canvas = Canvas()
    kit = Kit(pathlib.Path(gds).parent / "devices")
    elements = plan(kit, cells, devices)
    kit.build(canvas)
    top = canvas.layout.create_cell("bpf_core")

    # elements into rows, each into the first row with room that it does not make much taller
    shelves = []
    for index, element in enumerate(elements):
        cell, pins = element.build(canvas, kit, f"e{index}")
        box = cell.dbbox()
        for shelf in shelves:
            x = shelf["end"] + (GAP_WELL if "well" in (shelf["last"], element.spacing) else GAP)
            if x + box.width() <= ROW_WIDTH and box.height() <= ROW_GROWTH * shelf["height"]:
                break
        else:
            shelf, x = {"items": [], "height": 0.0}, 0.0
            shelves.append(shelf)
        shelf["items"].append((cell, pins, x - box.left, box))
        shelf.update(end=x + box.width(), last=element.spacing, height=max(shelf["height"], box.height()))
    rows = [shelf["items"] for shelf in shelves]

    # nets met in more than one channel, and the ports, get a spine on met3 left of the rows
    channels = [{pin.net for _, pins, _, _ in row for pin in pins} for row in rows]
    shared = sorted({net for nets in channels for net in nets if sum(net in other for other in channels) > 1} | set(PORTS))
    spine_x = {net: -3.0 - index * SPINE_PITCH for index, net in enumerate(shared)}

    # rows from the top down, each with its channel below
    y = 0.0
    spine_ends = {}
    for row in rows:
        height = max(box.height() for _, _, _, box in row)
        spans = {}
        placed = []
        for cell, pins, dx, box in row:
            dy = y - height - box.bottom
            canvas.place(top, cell, dx, dy)
            for pin in pins:
                moved = pin.moved(dx, dy)
                moved.x, moved.y = snap(moved.x), snap(moved.y)
                placed.append(moved)
                x1, x2 = spans.get(moved.net, (moved.x, moved.x))
                spans[moved.net] = (min(x1, moved.x), max(x2, moved.x))
        for net in spans:
            if net in spine_x:
                spans[net] = (spine_x[net], spans[net][1])
        tracks, count = assign_tracks(spans)
        base = y - height - CHANNEL_MARGIN
        track_y = {net: base - index * TRACK_PITCH - TRACK / 2 for net, index in tracks.items()}

        # tracks on met2
        for net, (x1, x2) in spans.items():
            yt = track_y[net]
            canvas.box(top, "m2", x1 - 0.3, yt - TRACK / 2, x2 + 0.3, yt + TRACK / 2)
            if net in spine_x:
                canvas.via2(top, spine_x[net], yt)
                low, high = spine_ends.get(net, (yt, yt))
                spine_ends[net] = (min(low, yt), max(high, yt))

        # drops from the pins to their tracks
        for pin in placed:
            yt = track_y[pin.net]
            if pin.layer == "m1":
                canvas.box(top, "m1", pin.x - M1_WIDTH / 2, yt - 0.16, pin.x + M1_WIDTH / 2, pin.y)
                canvas.via1(top, pin.x, yt)
            else:
                canvas.box(top, "m3", pin.x - M3_WIDTH / 2, yt - 0.2, pin.x + M3_WIDTH / 2, pin.y + 0.2)
                canvas.via2(top, pin.x, yt)
        y = base - count * TRACK_PITCH - CHANNEL_MARGIN

    # spines, with the port labels at their tops
    for net, (low, high) in spine_ends.items():
        xs = spine_x[net]
        canvas.box(top, "m3", xs - M3_WIDTH / 2, low - 0.2, xs + M3_WIDTH / 2, max(high + 0.2, low + 0.6))
        if net in PORTS:
            canvas.label(top, net, xs, high, "m3")

    canvas.layout.write(gds)
    return top.dbbox()


if __name__ == "__main__":
    target = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bpf_core.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    box = draw(str(target))
    print(f"bpf_core {box.width():.1f} x {box.height():.1f} um")
