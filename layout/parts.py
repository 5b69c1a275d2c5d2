import os
import pathlib
import subprocess

import klayout.db as db

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "hvi": (75, 20), "hvntm": (125, 20),
}

# wiring pitch: channel tracks on met2, drops on met1 and met3
# Tracks stand 0.66 um apart, not the 0.14 um minimum, to keep the coupling between neighbours low.
TRACK = 0.34
TRACK_PITCH = 1.0
M1_WIDTH = 0.26
M3_WIDTH = 0.4

# tap rings of the transistor groups
TAP_WIDTH = 0.41
TAP_TO_DIFF = 0.45

# space between elements of a row, wider where a deep n-well or a block is involved
GAP = 4.0
GAP_WELL = 6.5


def snap(value):
    return round(value / 0.005) * 0.005


def spice_size(value):
    return f"{value:g}".replace(".", "p")


class Kit:
    """Devices drawn by the kit's own Magic generators, one GDS a device, made in one Magic run."""

    def __init__(self, folder):
        self.folder = pathlib.Path(folder)
        self.wanted = {}
        self.cells = {}

    def request(self, name, proc, params):
        self.wanted[name] = (proc, params)
        return name

    def mos(self, kind, w, l, nf):
        proc = f"sky130_fd_pr__{kind}_g5v0d10v5"
        name = f"{kind}_w{spice_size(w)}_l{spice_size(l)}_nf{nf}"
        return self.request(name, proc, {"w": w, "l": l, "nf": nf, "guard": 0, "topc": 1, "botc": 0})

    def resistor(self, w, l, nx, snake):
        proc = "sky130_fd_pr__res_high_po_0p35" if w < 0.5 else "sky130_fd_pr__res_high_po_1p41"
        name = f"res_w{spice_size(w)}_l{spice_size(l)}_nx{nx}" + ("_snake" if snake else "")
        return self.request(name, proc, {"w": w, "l": l, "nx": nx, "guard": 0, "snake": int(snake)})

    def mim(self, w, l, nx=1, ny=1):
        name = f"mim_w{spice_size(w)}_l{spice_size(l)}_{nx}x{ny}"
        # Met4 covers a fifth of a large top plate: full cover put 55 fF of met4-to-met3 overlap on each
        # 25 um unit in Magic's extraction, 4.4% on C1 and C2.
        cover = 20 if w > 10 else 100
        return self.request(name, "sky130_fd_pr__cap_mim_m3_1", {"w": w, "l": l, "nx": nx, "ny": ny, "ccov": cover})

    def build(self, canvas):
        self.folder.mkdir(parents=True, exist_ok=True)
        lines = ["proc make {name proc params} {",
                 "    load $name -silent",
                 "    box 0 0 0 0",
                 "    sky130::${proc}_draw [dict merge [sky130::${proc}_defaults] $params]",
                 "    gds write $name.gds",
                 "}"]
        for name, (proc, params) in sorted(self.wanted.items()):
            words = " ".join(f"{key} {value}" for key, value in params.items())
            lines.append(f"make {name} {proc} {{{words}}}")
        lines.append("puts GENERATED")
        lines.append("quit -noprompt")
        script = self.folder / "devices.tcl"
        script.write_text("\n".join(lines) + "\n")
        rc = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name],
                             cwd=self.folder, capture_output=True, text=True, timeout=600)
        (self.folder / "devices.log").write_text(run.stdout + run.stderr)
        if "GENERATED" not in run.stdout:
            raise SystemExit(f"magic did not finish the devices; see {self.folder}/devices.log")
        for name in self.wanted:
            source = db.Layout()
            source.read(str(self.folder / f"{name}.gds"))
            cell = canvas.layout.create_cell(name)
            cell.copy_tree(source.cell(name))
            self.cells[name] = Shapes(canvas, cell)


class Shapes:
    """The boxes of a generated device, layer by layer, in microns."""

    def __init__(self, canvas, cell):
        self.cell = cell
        self.boxes = {}
        for name, (layer, datatype) in LAYERS.items():
            index = canvas.layout.find_layer(layer, datatype)
            if index is None:
                continue
            self.boxes[name] = [shape.dbbox() for shape in cell.shapes(index).each()]
        self.bbox = cell.dbbox()

    def extent(self, name):
        box = db.DBox()
        for item in self.boxes.get(name, []):
            box += item
        return box


class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001

    def index(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, cell, name, x1, y1, x2, y2):
        x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
        cell.shapes(self.index(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, cell, text, x, y, layer="m2"):
        cell.shapes(self.index(layer)).insert(db.DText(text, db.DTrans(x, y)))

    def place(self, parent, child, x, y):
        parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))

    def contacts(self, cell, name, x1, y1, x2, y2, size, space, edge):
        """A column or row of square cuts inside the box, kept edge from its ends."""
        pitch = size + space
        along = x2 - x1 >= y2 - y1
        low, high, across = (x1, x2, snap((y1 + y2) / 2)) if along else (y1, y2, snap((x1 + x2) / 2))
        count = max(1, int((high - low - 2 * edge - size) / pitch) + 1)
        start = snap((low + high) / 2 - ((count - 1) * pitch) / 2)
        for step in range(count):
            xc, yc = (start + step * pitch, across) if along else (across, start + step * pitch)
            self.box(cell, name, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)

    def via1(self, cell, x, y):
        x, y = snap(x), snap(y)
        self.box(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def via2(self, cell, x, y):
        x, y = snap(x), snap(y)
        self.box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def via3(self, cell, x, y):
        x, y = snap(x), snap(y)
        self.box(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


class Pin:
    """A drop from (x, y) straight down to its net's track: met1 (ends on via1) or met3 (ends on via2)."""

    def __init__(self, net, layer, x, y):
        self.net, self.layer, self.x, self.y = net, layer, x, y

    def moved(self, dx, dy):
        return Pin(self.net, self.layer, self.x + dx, self.y + dy)


def stripe_nets(fingers):
    """Nets of the source and drain stripes of a row of fingers, each finger (drain, gate, source) or None for a dummy."""
    count = len(fingers)
    real = [index for index, finger in enumerate(fingers) if finger]
    for flip in (False, True):
        nets = [None] * (count + 1)
        first = fingers[real[0]]
        nets[real[0]], nets[real[0] + 1] = (first[0], first[2]) if flip else (first[2], first[0])
        good = True
        for index in real[1:]:
            drain, _, source = fingers[index]
            if nets[index] == source:
                nets[index + 1] = drain
            elif nets[index] == drain:
                nets[index + 1] = source
            else:
                good = False
                break
        if good:
            break
    if not good:
        raise SystemExit(f"fingers that share no stripe: {fingers}")
    for index, finger in enumerate(fingers):
        if finger is None:
            if index == 0:
                nets[0] = nets[1]
            elif index == count - 1:
                nets[count] = nets[count - 1]
            else:
                raise SystemExit("a dummy finger stands only at an end")
    return nets


class Strip:
    """One generated multi-finger device; fingers are (drain, gate, source) or None for a shorted dummy."""

    def __init__(self, kit, kind, w, l, fingers):
        self.kind, self.w, self.l, self.fingers = kind, w, l, fingers
        self.name = kit.mos(kind, w, l, len(fingers))
        gates = {finger[1] for finger in fingers if finger}
        if len(gates) != 1:
            raise SystemExit(f"one gate net a strip: {fingers}")
        self.gate = gates.pop()
        self.nets = stripe_nets(fingers)


def repeat(device, count):
    return [device] * count


class Group:
    """Strips side by side in one tap ring: kind sub (nMOS on the substrate), nwell (pMOS) or dnw (nMOS in a deep n-well)."""

    def __init__(self, kind, body, strips, ring="VDD"):
        self.kind, self.body, self.strips, self.ring = kind, body, strips, ring
        self.spacing = "well" if kind == "dnw" else "plain"

    def build(self, canvas, kit, name):
        cell = canvas.layout.create_cell(name)
        pins = []
        shapes = [kit.cells[strip.name] for strip in self.strips]
        diffs = [item.extent("diff") for item in shapes]
        below = max(0.45, max(diff.bottom - item.extent("poly").bottom + 0.3 for diff, item in zip(diffs, shapes)))
        above = max(max(item.extent(layer).top for layer in ("poly", "li", "m1", "npc") if item.boxes.get(layer)) - diff.bottom + 0.3
                    for diff, item in zip(diffs, shapes))
        y1, y2 = -below - TAP_WIDTH, above + TAP_WIDTH
        implant = "nsdm" if self.kind == "nwell" else "psdm"

        # tap columns and strips, left to right
        x = 0.0
        columns = [x]
        for strip, item, diff in zip(self.strips, shapes, diffs):
            x += TAP_WIDTH + TAP_TO_DIFF
            dx, dy = x - diff.left, -diff.bottom
            canvas.place(cell, item.cell, dx, dy)
            self.wire_strip(canvas, cell, strip, item, dx, dy, pins)
            x += diff.width() + TAP_TO_DIFF
            columns.append(x)
        x2 = x + TAP_WIDTH

        # tap ring, rows on li only so that the drops cross them
        for left in columns:
            canvas.box(cell, "tap", left, y1, left + TAP_WIDTH, y2)
            canvas.box(cell, implant, left - 0.125, y1 - 0.125, left + TAP_WIDTH + 0.125, y2 + 0.125)
            xc = left + TAP_WIDTH / 2
            canvas.box(cell, "li", xc - 0.085, y1, xc + 0.085, y2)
            canvas.contacts(cell, "licon", xc - 0.085, y1, xc + 0.085, y2, 0.17, 0.17, 0.12)
            canvas.contacts(cell, "mcon", xc - 0.085, y1, xc + 0.085, y2, 0.17, 0.19, 0.1)
            canvas.box(cell, "m1", xc - M1_WIDTH / 2, y1, xc + M1_WIDTH / 2, y2)
            pins.append(Pin(self.body, "m1", xc, y1 + 0.1))
        for bottom in (y1, y2 - TAP_WIDTH):
            canvas.box(cell, "tap", 0, bottom, x2, bottom + TAP_WIDTH)
            canvas.box(cell, implant, -0.125, bottom - 0.125, x2 + 0.125, bottom + TAP_WIDTH + 0.125)
            yc = bottom + TAP_WIDTH / 2
            canvas.box(cell, "li", 0, yc - 0.085, x2, yc + 0.085)
            for left, right in zip(columns, columns[1:]):
                canvas.contacts(cell, "licon", left + TAP_WIDTH + 0.1, yc - 0.085, right - 0.1, yc + 0.085, 0.17, 0.17, 0.05)

        # wells
        ring = db.DBox(0, y1, x2, y2)
        if self.kind == "nwell":
            well = ring.enlarged(0.4, 0.4)
            canvas.box(cell, "nwell", well.left, well.bottom, well.right, well.top)
            outer = well
        elif self.kind == "dnw":
            inner = ring.enlarged(1.0, 1.0)
            deep = inner.enlarged(1.2, 1.2)
            outer = deep.enlarged(0.5, 0.5)
            canvas.box(cell, "dnwell", deep.left, deep.bottom, deep.right, deep.top)
            for box in (db.DBox(outer.left, outer.bottom, inner.left, outer.top), db.DBox(inner.right, outer.bottom, outer.right, outer.top),
                        db.DBox(inner.left, outer.bottom, inner.right, inner.bottom), db.DBox(inner.left, inner.top, inner.right, outer.top)):
                canvas.box(cell, "nwell", box.left, box.bottom, box.right, box.top)
            for left in (outer.left + 0.6, outer.right - 0.6 - TAP_WIDTH):
                xc = left + TAP_WIDTH / 2
                canvas.box(cell, "tap", left, inner.bottom, left + TAP_WIDTH, inner.top)
                canvas.box(cell, "nsdm", left - 0.125, inner.bottom - 0.125, left + TAP_WIDTH + 0.125, inner.top + 0.125)
                canvas.box(cell, "li", xc - 0.085, inner.bottom, xc + 0.085, inner.top)
                canvas.contacts(cell, "licon", xc - 0.085, inner.bottom, xc + 0.085, inner.top, 0.17, 0.17, 0.12)
                canvas.contacts(cell, "mcon", xc - 0.085, inner.bottom, xc + 0.085, inner.top, 0.17, 0.19, 0.1)
                canvas.box(cell, "m1", xc - M1_WIDTH / 2, inner.bottom, xc + M1_WIDTH / 2, inner.top)
                pins.append(Pin(self.ring, "m1", xc, inner.bottom + 0.1))
        else:
            outer = ring.enlarged(0.125, 0.125)
        high = outer.enlarged(0.3, 0.3)
        canvas.box(cell, "hvi", high.left, high.bottom, high.right, high.top)
        return cell, pins

    def wire_strip(self, canvas, cell, strip, item, dx, dy, pins):
        diff = item.extent("diff")
        stripes = sorted((box for box in item.boxes["m1"] if box.top <= diff.top + 0.01), key=lambda box: box.left)
        pads = sorted((box for box in item.boxes["m1"] if box.bottom > diff.top), key=lambda box: box.left)
        if len(stripes) != len(strip.fingers) + 1 or len(pads) != len(strip.fingers):
            raise SystemExit(f"{strip.name}: {len(stripes)} stripes and {len(pads)} gate pads")
        for box, net in zip(stripes, strip.nets):
            pins.append(Pin(net, "m1", box.center().x + dx, box.bottom + dy + 0.1))

        # gate pads of the real fingers joined, dummies tied to their outer stripe
        real = [pad for pad, finger in zip(pads, strip.fingers) if finger]
        bar = db.DBox(real[0].left, real[0].bottom, real[-1].right, real[0].top + 0.06).moved(db.DVector(dx, dy))
        canvas.box(cell, "m1", bar.left, bar.bottom, bar.right, bar.top)
        xg, yg = bar.center().x, bar.bottom + 0.145
        canvas.via1(cell, xg, yg)
        canvas.box(cell, "m2", xg - 0.21, yg - 0.21, xg + 0.21, yg + 0.21)
        canvas.via2(cell, xg, yg)
        pins.append(Pin(strip.gate, "m3", xg, yg))
        for index, finger in enumerate(strip.fingers):
            if finger:
                continue
            pad, stripe = pads[index], stripes[0] if index == 0 else stripes[-1]
            canvas.box(cell, "m1", stripe.left + dx, stripe.top + dy - 0.1, stripe.right + dx, pad.top + dy)
            canvas.box(cell, "m1", min(stripe.left, pad.left) + dx, pad.bottom + dy, max(stripe.right, pad.right) + dx, pad.top + dy)


class Resistor:
    """A res_high_po of one segment, or equal segments side by side with both ends at the bottom, bent into one poly snake or joined end to end by met1."""

    spacing = "plain"

    def __init__(self, kit, ends, w, l, count, snake):
        if count % 2 and count > 1:
            raise SystemExit("one segment or an even count")
        self.ends, self.snake = ends, snake
        self.name = kit.resistor(w, l, count, snake)

    def build(self, canvas, kit, name):
        cell = canvas.layout.create_cell(name)
        item = kit.cells[self.name]
        canvas.place(cell, item.cell, 0, 0)
        if self.snake:
            return cell, self.heads(canvas, cell, item)
        heads = sorted(item.boxes["m1"], key=lambda box: (round(box.center().x, 3), box.bottom))
        segments = [heads[index:index + 2] for index in range(0, len(heads), 2)]
        if len(segments) == 1:
            return cell, self.single(canvas, cell, *segments[0])
        for index, (this, after) in enumerate(zip(segments, segments[1:])):
            low, high = (this[1], after[1]) if index % 2 == 0 else (this[0], after[0])
            y1, y2 = (low.top - 0.5, low.top) if index % 2 == 0 else (low.bottom, low.bottom + 0.5)
            canvas.box(cell, "m1", low.left, y1, high.right, y2)
        first, last = segments[0][0], segments[-1][0]
        return cell, [Pin(self.ends[0], "m1", first.center().x, first.bottom + 0.1),
                      Pin(self.ends[1], "m1", last.center().x, last.bottom + 0.1)]

    def single(self, canvas, cell, bottom, head):
        # the top head reaches its drop by a met1 jog past the body, clear of the bottom head
        x = bottom.right + 0.6
        canvas.box(cell, "m1", head.left, head.top - 0.3, x + M1_WIDTH / 2, head.top)
        return [Pin(self.ends[0], "m1", bottom.center().x, bottom.bottom + 0.1),
                Pin(self.ends[1], "m1", x, head.top - 0.2)]

    def heads(self, canvas, cell, item):
        # the generator leaves a snake's two heads on li, so they get their mcon and met1 here
        pads = sorted(item.boxes["li"], key=lambda box: box.center().x)
        pins = []
        for net, pad in zip(self.ends, (pads[0], pads[-1])):
            xc = pad.center().x
            canvas.contacts(cell, "mcon", xc - 0.085, pad.bottom, xc + 0.085, pad.top, 0.17, 0.19, 0.06)
            canvas.box(cell, "m1", xc - 0.145, pad.bottom, xc + 0.145, pad.top)
            pins.append(Pin(net, "m1", xc, pad.bottom + 0.1))
        return pins


class Capacitor:
    """A cap_mim_m3_1 unit or array; the top plate reaches its drop through a met4 bar and via3."""

    spacing = "plain"

    def __init__(self, kit, top, bottom, w, l, nx=1, ny=1):
        self.top, self.bottom = top, bottom
        self.name = kit.mim(w, l, nx, ny)

    def build(self, canvas, kit, name):
        cell = canvas.layout.create_cell(name)
        item = kit.cells[self.name]
        canvas.place(cell, item.cell, 0, 0)
        plates = item.extent("m3")
        tops = [box for box in item.boxes["m4"] if box.top >= item.bbox.top - 0.01 and box.height() < 2]
        # Take for strips only the m4 off the capm, because a single unit's top plate is as tall as its strip.
        strips = [box for box in item.boxes["m4"] if box.height() > plates.height() * 0.9
                  and not any(box.overlaps(plate) for plate in item.boxes["capm"])]
        if not tops:
            tops = [max(item.boxes["m4"], key=lambda box: box.width())]

        # top plate: a bar above, joined down the left side on met3
        bar = db.DBox(plates.left - 2.2, item.bbox.top + 0.4, max(box.right for box in tops), item.bbox.top + 1.4)
        canvas.box(cell, "m4", bar.left, bar.bottom, bar.right, bar.top)
        for box in tops:
            canvas.box(cell, "m4", box.left, box.bottom, box.right, bar.top)
        xt = plates.left - 1.8
        canvas.via3(cell, xt, bar.center().y)
        canvas.box(cell, "m3", xt - 0.2, plates.bottom - 2.5, xt + 0.2, bar.center().y + 0.2)
        pins = [Pin(self.top, "m3", xt, plates.bottom - 2.5)]

        # bottom plate: its met4 strips joined below, or the plate itself dropped
        if strips:
            low = db.DBox(min(box.left for box in strips), item.bbox.bottom - 1.4, max(box.right for box in strips), item.bbox.bottom - 0.4)
            canvas.box(cell, "m4", low.left, low.bottom, low.right, low.top)
            for box in strips:
                canvas.box(cell, "m4", box.left, low.bottom, box.right, box.bottom)
            xb = low.right - 0.3
            canvas.via3(cell, xb, low.center().y)
            canvas.box(cell, "m3", xb - 0.2, low.center().y - 0.2, xb + 0.2, low.center().y + 0.2)
            pins.append(Pin(self.bottom, "m3", xb, low.center().y))
        else:
            xb = plates.right - 0.4
            pins.append(Pin(self.bottom, "m3", xb, plates.bottom + 0.1))
        return cell, pins
