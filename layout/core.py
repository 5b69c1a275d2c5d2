import math
import pathlib
import sys

import klayout.db as db

from parts import (GAP, GAP_WELL, M1_WIDTH, M3_WIDTH, TRACK, TRACK_PITCH, Canvas, Capacitor, Group, Kit,
                   Resistor, Strip, snap)

CELLS = pathlib.Path(__file__).resolve().parent.parent / "cells"
PORTS = "IN OUT VCM VREF VFP VFN VBP VBN NB PB LG VDD VSS".split()

# widest finger, longest resistor segment, widest row
FINGER_MAX = 40.0
SEGMENT_MAX = 40.0
ROW_WIDTH = 700.0

# The gate-drive lines take segments about as tall as the capacitor arrays, so that both share rows.
SEGMENT_LONG = 105.0

# Segments at least this long are bent into one poly snake, which Magic extracts as a single device
# within 0.1% of the drawn length. Joined by met1 instead, each segment became a device and a node of
# its own, about 1,800 of them, which made the extracted core fifteen times slower to simulate.
SNAKE_SEGMENT = 20.0

# The X nodes sum the quad currents at a few tens of kilohms, so a femtofarad from W2 or a gate net
# onto them acts as a capacitor across R1 and widens the band. Their tracks keep both neighbours free.
GUARDED = {"X1", "X2"}

# a CFOA's own row, wide enough for one amplifier so that its nets share no channel with the other
CFOA_ROW_WIDTH = 760.0

# mirror and Y-follower nodes, whose wiring capacitance costs the loop its phase at the top of the range
SENSITIVE = {"d", "e", "g", "h", "ex", "s1", "s2", "t1", "t2", "r1", "r2", "u1", "u2", "a", "b", "q", "Z1", "Z2", "X1", "X2"}

# an element joins the first row with room that it makes at most this much taller
ROW_GROWTH = 1.25

# clearance between a row and the tracks of its channel, and the pitch of the risers on met3
CHANNEL_MARGIN = 1.5
RISER_PITCH = 1.2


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


def strips_of(kit, devices, dummies):
    """One generated strip for each chain of fingers of equal gate, length and finger width."""
    sets = {}
    for name, model, (drain, gate, source, body), params in devices:
        count, width = fingers_of(params["w"])
        sets.setdefault((gate, params["l"], width, model), []).append((name, count, (drain, source)))
    strips = []
    for (gate, length, width, model), members in sorted(sets.items()):
        kind = "pfet" if "pfet" in model else "nfet"
        for row in chain(members):
            fingers = [(start, gate, end) for _, start, end in row]
            if dummies:
                fingers = [None] + fingers + [None]
            strips.append(Strip(kit, kind, width, length, fingers))
    return strips


def groups_of(kit, devices):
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
        groups.append(Group(kind, body, strips_of(kit, members, False)))
    return groups


def serpentine(kit, ends, width, length, longest=SEGMENT_MAX):
    # A short resistor stays one segment, because each drawn segment adds the kit model's head
    # resistance, a third of the value of a phase-lead resistor.
    count = math.ceil(length / longest)
    if count > 1:
        count += count % 2
        while abs(length * 100 / count - round(length * 100 / count)) > 1e-6:
            count += 2
    segment = round(length / count, 2)
    return Resistor(kit, ends, width, segment, count, width < 0.5 and segment >= SNAKE_SEGMENT)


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
                strips += strips_of(kit, shared, True)
                continue
            turns = sorted(shared, key=lambda device: (device[0].split("_", 1)[1], device[0].split("_")[0]))
            singles = [strips_of(kit, [device], False)[0] for device in turns]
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
    """Elements of the core in drawing order, each block's own together; a CFOA's elements carry its name, the rest None."""
    kinds = {instance: model for instance, _, model, _ in cells["bpf_core"][1]}
    blocks = {}
    for device in devices:
        blocks.setdefault(device[0].split("_")[0], []).append(device)

    def mos(block):
        return [device for device in block if "fet" in device[1]]

    amplifiers = []

    # the CFOAs
    # A CFOA's passives that touch none of its sensitive nets, the bias-line filter, are left out of
    # the ordering of its row and follow its other elements. Ordered with them, its 8 mm of poly and
    # sixteen MIM units stretched the mirror and follower nets.
    for name, model in kinds.items():
        if model == "cfoa":
            own = [device for device in blocks[name] if "fet" in device[1] or any(net.split("_", 1)[-1] in SENSITIVE for net in device[2])]
            filters = passives(kit, [device for device in blocks[name] if device not in own])
            for element in filters:
                element.trailing = True
            amplifiers += [(name, element) for element in groups_of(kit, mos(own)) + passives(kit, own) + filters]

    elements = []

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
    return amplifiers + [(None, element) for element in elements]


def weight(net):
    """How much a net's span costs in a CFOA row: its mirror and Y-follower nodes most, the rails nothing."""
    local = net.split("_", 1)[1] if "_" in net else net
    if net in ("VDD", "VSS"):
        return 0.0
    if local in SENSITIVE:
        return 4.0
    return 1.0


def arranged(items, gap):
    """A CFOA's elements in the order that least spreads its nets along the row, by moving one element at a time."""
    def cost(order):
        x, spans = 0.0, {}
        for item in order:
            box, pins = item[2], item[3]
            for pin in pins:
                place = x + pin.x - box.left
                low, high = spans.get(pin.net, (place, place))
                spans[pin.net] = (min(low, place), max(high, place))
            x += box.width() + gap(item)
        return sum(weight(net) * (high - low) for net, (low, high) in spans.items())

    order = list(items)
    best = cost(order)
    improved = True
    while improved:
        improved = False
        for index in range(len(order)):
            item = order[index]
            rest = order[:index] + order[index + 1:]
            for place in range(len(order)):
                trial = rest[:place] + [item] + rest[place:]
                value = cost(trial)
                if value < best - 1e-6:
                    order, best, improved = trial, value, True
                    break
    return order


def assign_tracks(spans):
    """Left-edge packing of net spans onto channel tracks; a guarded net keeps the tracks beside it free over its span."""
    tracks, busy = {}, []

    def free(index, x1, x2):
        return index < 0 or all(x2 + 1.0 < low or high + 1.0 < x1 for low, high in busy[index])

    for net, (x1, x2) in sorted(spans.items(), key=lambda item: item[1][0]):
        guarded = net in GUARDED
        index = 0
        while True:
            while len(busy) < index + 2:
                busy.append([])
            around = (index - 1, index, index + 1) if guarded else (index,)
            if all(free(other, x1, x2) for other in around):
                break
            index += 1
        tracks[net] = index
        for other in around:
            if other >= 0:
                busy[other].append((x1, x2))
    count = max(tracks.values(), default=-1) + 1
    if any(net in GUARDED for net in tracks):
        count += 1
    return tracks, count


def slots(row, row_end):
    """Riser places on met3 in the gaps of a row, nearest the elements first; the margins take any number."""
    places = [-2.0 - index * RISER_PITCH for index in range(400)]
    places += [row_end + 2.0 + index * RISER_PITCH for index in range(400)]
    for (left, _, _, _, kind_left), (right, _, _, _, kind_right) in zip(row, row[1:]):
        margin = 1.8 if "cap" in (kind_left, kind_right) else 0.8
        x = left.right + margin + M3_WIDTH / 2
        while x <= right.left - margin - M3_WIDTH / 2:
            places.append(x)
            x += RISER_PITCH
    return places


def draw(gds):
    cells = read_cells()
    devices = flatten(cells, "bpf_core")
    canvas = Canvas()
    kit = Kit(pathlib.Path(gds).parent / "devices")
    elements = plan(kit, cells, devices)
    kit.build(canvas)
    top = canvas.layout.create_cell("bpf_core")

    built = []
    for index, (block, element) in enumerate(elements):
        cell, pins = element.build(canvas, kit, f"e{index}")
        built.append((block, element, cell.dbbox(), pins, cell))

    # each CFOA in its own rows, its elements ordered by connection
    def gap(item):
        return GAP_WELL if item[1].spacing == "well" else GAP
    ordered = []
    for block in dict.fromkeys(item[0] for item in built):
        members = [item for item in built if item[0] == block]
        if block:
            trailing = [item for item in members if getattr(item[1], "trailing", False)]
            members = arranged([item for item in members if item not in trailing], gap) + trailing
        ordered += members

    # elements into rows, each into the first row of its block with room that a stranger does not make much taller
    shelves = []
    for block, element, box, pins, cell in ordered:
        width = CFOA_ROW_WIDTH if block else ROW_WIDTH
        for shelf in shelves:
            x = shelf["end"] + (GAP_WELL if "well" in (shelf["last"], element.spacing) else GAP)
            fits = block or box.height() <= ROW_GROWTH * shelf["height"]
            if shelf["block"] == block and x + box.width() <= width and fits:
                break
        else:
            shelf, x = {"items": [], "height": 0.0, "block": block}, 0.0
            shelves.append(shelf)
        shelf["items"].append([box.moved(db.DVector(x - box.left, 0)), cell, pins, (x - box.left, -box.top),
                               "cap" if isinstance(element, Capacitor) else element.spacing])
        shelf.update(end=x + box.width(), last=element.spacing, height=max(shelf["height"], box.height()))
    rows = [shelf["items"] for shelf in shelves]
    for row in rows:
        height = max(item[0].height() for item in row)
        for item in row:
            dx, _ = item[3]
            item[3] = (dx, -height - item[0].bottom)
            item[0] = item[0].moved(db.DVector(0, -height - item[0].bottom))
            item[2] = [pin.moved(*item[3]) for pin in item[2]]
            for pin in item[2]:
                pin.x, pin.y = snap(pin.x), snap(pin.y)

    # each channel lies below its row; a net in several channels crosses the rows between on met3 risers
    pins = [[pin for item in row for pin in item[2]] for row in rows]
    spans = [{} for _ in rows]
    for channel, placed in enumerate(pins):
        for pin in placed:
            x1, x2 = spans[channel].get(pin.net, (pin.x, pin.x))
            spans[channel][pin.net] = (min(x1, pin.x), max(x2, pin.x))
    risers = []
    free = [slots(row, max(item[0].right for item in row)) for row in rows]
    blocked = [[pin.x for pin in placed if pin.layer == "m3"] for placed in pins]
    reach = {}
    for channel, nets in enumerate(spans):
        for net in nets:
            low, high = reach.get(net, (channel, channel))
            reach[net] = (min(low, channel), max(high, channel))
    for crossing in range(1, len(rows)):
        below = []
        for net, (low, high) in sorted(reach.items()):
            if not low < crossing <= high:
                continue
            xs = [pin.x for placed in pins for pin in placed if pin.net == net]
            target = sorted(xs)[len(xs) // 2]
            options = sorted((place for place in free[crossing]
                              if all(abs(place - other) >= RISER_PITCH for other in blocked[crossing - 1])),
                             key=lambda place: abs(place - target))
            place = options[0]
            free[crossing].remove(place)
            below.append(place)
            risers.append((net, crossing, place))
            for channel in (crossing - 1, crossing):
                x1, x2 = spans[channel].get(net, (place, place))
                spans[channel][net] = (min(x1, place), max(x2, place))
        blocked[crossing] += below

    # rows from the top down
    y = 0.0
    track_y = []
    for row, placed, nets in zip(rows, pins, spans):
        for box, cell, _, (dx, dy), _ in row:
            canvas.place(top, cell, dx, dy + y)
        height = max(item[0].height() for item in row)
        tracks, count = assign_tracks(nets)
        base = y - height - CHANNEL_MARGIN
        track_y.append({net: base - index * TRACK_PITCH - TRACK / 2 for net, index in tracks.items()})

        # tracks on met2, drops from the pins
        for net, (x1, x2) in nets.items():
            yt = track_y[-1][net]
            canvas.box(top, "m2", x1 - 0.3, yt - TRACK / 2, x2 + 0.3, yt + TRACK / 2)
        for pin in placed:
            yt, yp = track_y[-1][pin.net], pin.y + y
            if pin.layer == "m1":
                canvas.box(top, "m1", pin.x - M1_WIDTH / 2, yt - 0.16, pin.x + M1_WIDTH / 2, yp)
                canvas.via1(top, pin.x, yt)
            else:
                canvas.box(top, "m3", pin.x - M3_WIDTH / 2, yt - 0.2, pin.x + M3_WIDTH / 2, yp + 0.2)
                canvas.via2(top, pin.x, yt)
        y = base - count * TRACK_PITCH - CHANNEL_MARGIN

    # risers, and the port labels on the tracks
    for net, crossing, place in risers:
        upper, lower = track_y[crossing - 1][net], track_y[crossing][net]
        canvas.box(top, "m3", place - M3_WIDTH / 2, lower - 0.2, place + M3_WIDTH / 2, upper + 0.2)
        canvas.via2(top, place, upper)
        canvas.via2(top, place, lower)
    for net in PORTS:
        channel = reach[net][0]
        canvas.label(top, net, spans[channel][net][0], track_y[channel][net])

    canvas.layout.write(gds)
    return top.dbbox()


if __name__ == "__main__":
    target = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bpf_core.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    box = draw(str(target))
    print(f"bpf_core {box.width():.1f} x {box.height():.1f} um")
