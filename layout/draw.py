"""SKY130 layers, boxes, contact arrays, via stacks and MOS devices for peltick's layout scripts."""

import math

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "capm": (89, 44), "rpm": (86, 20),
    "polyres": (66, 13), "li.label": (67, 5), "met1.label": (68, 5), "met2.label": (69, 5),
    "met3.label": (70, 5), "met4.label": (71, 5),
}

# metal stack: (cut, cut size, cut space, enclosure below, enclosure above), each cut between the
# metal named and the one above it; enclosures are the larger of each rule's two values
STACK = ["li", "met1", "met2", "met3", "met4"]
CUTS = {
    "li": ("mcon", 0.17, 0.19, 0.0, 0.06),
    "met1": ("via", 0.15, 0.17, 0.085, 0.085),
    "met2": ("via2", 0.20, 0.20, 0.085, 0.065),
    "met3": ("via3", 0.20, 0.20, 0.09, 0.065),
}
MIN_WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    """One layout with its top cell; every coordinate is in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self._index = {}

    def index(self, name):
        if name not in self._index:
            layer, datatype = LAYERS[name]
            self._index[name] = self.layout.layer(layer, datatype)
        return self._index[name]

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.top.shapes(self.index(layer)).insert(db.DBox(x1, y1, x2, y2))
        return x1, y1, x2, y2

    def label(self, metal, text, x, y):
        self.top.shapes(self.index(metal + ".label")).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """As many square cuts as fit in the box, centred in it; at least one."""
        count_x = max(1, int((x2 - x1 + space + 1e-9) // (size + space)))
        count_y = max(1, int((y2 - y1 + space + 1e-9) // (size + space)))
        start_x = snap((x1 + x2 - count_x * size - (count_x - 1) * space) / 2)
        start_y = snap((y1 + y2 - count_y * size - (count_y - 1) * space) / 2)
        for i in range(count_x):
            for j in range(count_y):
                x = start_x + i * (size + space)
                y = start_y + j * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def stack(self, x1, y1, x2, y2, bottom, top):
        """Metals from bottom to top over the box, with cuts between each pair."""
        low, high = STACK.index(bottom), STACK.index(top)
        for metal in STACK[low:high + 1]:
            self.box(metal, x1, y1, x2, y2)
        for metal in STACK[low:high]:
            cut, size, space, below, above = CUTS[metal]
            margin = max(below, above)
            self.cuts(cut, x1 + margin, y1 + margin, x2 - margin, y2 - margin, size, space)

    def via(self, x, y, bottom, top, size=0.5):
        """A square stack centred on a point."""
        half = size / 2
        self.stack(x - half, y - half, x + half, y + half, bottom, top)

    def write(self, path):
        self.layout.write(str(path))

    def flatten(self):
        self.top.flatten(True)


class Mos:
    """Terminal positions of one drawn MOS device (um)."""

    def __init__(self, **values):
        self.__dict__.update(values)


def mos(canvas, x, y, w, l, fingers=1, kind="n", lvt=False, drain_up=False):
    """A MOS device with vertical poly fingers, its lower-left diffusion corner at (x, y).

    Sources are the even diffusion strips, drains the odd ones. Sources join on a met1 bar above
    the device, drains on a met2 bar across the middle of the device (or on a met1 bar above it,
    with drain_up, where the sources are then on the met2 bar), and gates on a poly bar below it
    with a met1 strap. No well, implant ring or tap is drawn here except the device's own select
    implant and low-Vt marker. Returns the bars' boxes.
    """
    finger_w = w / fingers
    inner = 0.31       # diffusion between two gates: licon and its spacing to poly
    outer = 0.30       # diffusion outside the last gate
    pitch = l + inner
    length = 2 * outer + fingers * l + (fingers - 1) * inner
    top = y + finger_w

    canvas.box("diff", x, y, x + length, top)
    implant = "nsdm" if kind == "n" else "psdm"
    canvas.box(implant, x - 0.125, y - 0.125, x + length + 0.125, top + 0.125)

    # diffusion strips, centre x of each
    strips = [x + outer - 0.07 - 0.085] + [x + outer + k * pitch + l + inner / 2 for k in range(fingers - 1)]
    strips.append(x + length - outer + 0.07 + 0.085)

    # poly fingers down to a bar below the device
    bar_top = y - 0.33
    bar_bottom = bar_top - 0.37
    gates = []
    for k in range(fingers):
        gx = x + outer + k * pitch
        canvas.box("poly", gx, bar_bottom, gx + l, top + 0.13)
        gates.append(gx)
    canvas.box("poly", x + outer, bar_bottom, x + outer + (fingers - 1) * pitch + l, bar_top)
    gate_left, gate_right = x + outer - 0.1, x + outer + (fingers - 1) * pitch + l + 0.1
    gate_left = min(gate_left, x + length / 2 - 0.3)
    gate_right = max(gate_right, x + length / 2 + 0.3)
    canvas.box("poly", gate_left, bar_bottom, gate_right, bar_top)
    canvas.cuts("licon", gate_left + 0.08, bar_bottom + 0.1, gate_right - 0.08, bar_top - 0.1, 0.17, 0.17)
    canvas.box("npc", gate_left - 0.02, bar_bottom - 0.02, gate_right + 0.02, bar_top + 0.02)
    canvas.box("li", gate_left, bar_bottom + 0.1 - 0.08, gate_right, bar_top - 0.1 + 0.08)
    canvas.cuts("mcon", gate_left + 0.03, bar_bottom + 0.05, gate_right - 0.03, bar_top - 0.05, 0.17, 0.19)
    gate_bar = canvas.box("met1", gate_left, bar_bottom - 0.03, gate_right, bar_top + 0.03)

    if lvt:
        canvas.box("lvtn", x + outer - 0.18, y - 0.18, x + length - outer + 0.18, top + 0.18)

    # contacts and li on every strip, mcon and met1 over them
    source_bar_bottom = top + 0.35
    source_bar_top = source_bar_bottom + 0.4
    middle = y + finger_w / 2
    span = max(min(finger_w - 0.08, 0.6), 0.32)
    for index, sx in enumerate(strips):
        canvas.cuts("licon", sx - 0.085, y + 0.06, sx + 0.085, top - 0.06, 0.17, 0.17)
        canvas.box("li", sx - 0.085, y - 0.02, sx + 0.085, top + 0.02)
        canvas.cuts("mcon", sx - 0.085, y + 0.1, sx + 0.085, top - 0.1, 0.17, 0.19)
        upper = (index % 2 == 0) != drain_up
        if upper:
            canvas.box("met1", sx - 0.115, y + 0.04, sx + 0.115, source_bar_top)
        else:
            canvas.box("met1", sx - 0.115, y + 0.04, sx + 0.115, top - 0.04)
            canvas.box("met1", sx - 0.13, middle - span / 2, sx + 0.13, middle + span / 2)
            canvas.box("met2", sx - 0.13, middle - span / 2, sx + 0.13, middle + span / 2)
            canvas.cuts("via", sx - 0.075, middle - span / 2 + 0.085, sx + 0.075, middle + span / 2 - 0.085,
                        0.15, 0.17)
    low = [sx for index, sx in enumerate(strips) if ((index % 2 == 0) != drain_up) is False]
    high = [sx for index, sx in enumerate(strips) if ((index % 2 == 0) != drain_up) is True]
    upper_bar = canvas.box("met1", min(high) - 0.115, source_bar_bottom, max(high) + 0.115, source_bar_top)
    middle_bar = canvas.box("met2", min(low) - 0.13, middle - span / 2, max(low) + 0.13, middle + span / 2)

    return Mos(x=x, y=y, length=length, width=finger_w, top=top, strips=strips, gates=gates,
               gate_bar=gate_bar, upper_bar=upper_bar, middle_bar=middle_bar,
               bottom=bar_bottom - 0.03, upper=source_bar_top)


def ring(canvas, x1, y1, x2, y2, kind="p", width=0.34):
    """A tap ring whose outer edge is the box: p taps the substrate, n taps an n-well that it fills."""
    implant = "psdm" if kind == "p" else "nsdm"
    sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
             (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]
    for left, bottom, right, upper in sides:
        canvas.box("tap", left, bottom, right, upper)
        canvas.box("li", left, bottom, right, upper)
        canvas.box("met1", left, bottom, right, upper)
    for left, bottom, right, upper in sides[:2]:
        canvas.cuts("licon", left + 0.3, bottom + 0.085, right - 0.3, upper - 0.085, 0.17, 0.17)
        canvas.cuts("mcon", left + 0.3, bottom + 0.085, right - 0.3, upper - 0.085, 0.17, 0.19)
    for left, bottom, right, upper in sides[2:]:
        canvas.cuts("licon", left + 0.085, bottom + 0.6, right - 0.085, upper - 0.6, 0.17, 0.17)
        canvas.cuts("mcon", left + 0.085, bottom + 0.6, right - 0.085, upper - 0.6, 0.17, 0.19)
    canvas.box(implant, x1 - 0.125, y1 - 0.125, x1 + width + 0.125, y2 + 0.125)
    canvas.box(implant, x2 - width - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    canvas.box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y1 + width + 0.125)
    canvas.box(implant, x1 - 0.125, y2 - width - 0.125, x2 + 0.125, y2 + 0.125)
    if kind == "n":
        canvas.box("nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)


def tap_strip(canvas, x1, x2, y1, y2, kind="p"):
    """A tap strip under a rail (p on VSS, n on VDD), so every row of an array has its own tap."""
    implant = "psdm" if kind == "p" else "nsdm"
    canvas.box("tap", x1, y1, x2, y2)
    canvas.box("li", x1, y1, x2, y2)
    canvas.box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    canvas.cuts("licon", x1 + 0.3, y1 + 0.085, x2 - 0.3, y2 - 0.085, 0.17, 0.17)
    canvas.cuts("mcon", x1 + 0.3, y1 + 0.085, x2 - 0.3, y2 - 0.085, 0.17, 0.19)


RES_END = 2.1          # poly beyond the 66/13 marker at each end
RES_SLOT = 2.0         # licon slot length
RES_IMPLANT = 0.2      # rpm and psdm beyond the resistor poly


def resistor(canvas, x, y, w, length, vertical=False):
    """One res_high_po strip with its lower-left poly corner at (x, y); returns both end pads' centres.

    The 66/13 marker spans exactly the body, so its length is the extracted l. The implants are
    drawn over each group of strips by resistor_implants.
    """
    def place(along1, across1, along2, across2):
        if vertical:
            return x + across1, y + along1, x + across2, y + along2
        return x + along1, y + across1, x + along2, y + across2

    far = length + 2 * RES_END
    canvas.box("poly", *place(0, 0, far, w))
    canvas.box("polyres", *place(RES_END, 0, far - RES_END, w))
    slots = [w / 2 - 0.095] if w < 0.6 else [0.255, w - 0.255 - 0.19]
    for start in (0, far - RES_END):
        slot = 0.08 if start == 0 else far - 0.08 - RES_SLOT
        for across in slots:
            canvas.box("licon", *place(slot, across, slot + RES_SLOT, across + 0.19))
        canvas.box("li", *place(start, 0, start + RES_END, w))
        canvas.cuts("mcon", *place(start + 0.1, 0.09, start + RES_END - 0.1, w - 0.09), 0.17, 0.19)
        canvas.box("met1", *place(start, 0, start + RES_END, w))
    ends = (RES_END / 2, far - RES_END / 2)
    if vertical:
        return tuple((x + w / 2, y + along) for along in ends)
    return tuple((x + along, y + w / 2) for along in ends)


def resistor_implants(canvas, x1, y1, x2, y2):
    """rpm, npc and psdm over a group of resistor strips whose poly spans the box."""
    canvas.box("rpm", x1 - RES_IMPLANT, y1 - RES_IMPLANT, x2 + RES_IMPLANT, y2 + RES_IMPLANT)
    canvas.box("npc", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    canvas.box("psdm", x1 - RES_IMPLANT, y1 - RES_IMPLANT, x2 + RES_IMPLANT, y2 + RES_IMPLANT)


def mim_plates(canvas, x1, y1, x2, y2):
    """capm and the met4 top plate over the box, with via3 under all of it; the met3 bottom plate
    is the caller's, at least 0.2 um larger on every side."""
    canvas.box("capm", x1, y1, x2, y2)
    canvas.box("met4", x1, y1, x2, y2)
    canvas.cuts("via3", x1 + 0.3, y1 + 0.3, x2 - 0.3, y2 - 0.3, 0.2, 0.4)
