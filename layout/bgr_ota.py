"""OTA side of peltick_bgr: chopped input pair, NMOS load and driver array, switches and Cc."""

from draw import RES_END as END, RES_IMPLANT, mim_plates, mos, resistor, resistor_implants, ring, tap_strip
from bgr_sources import Shifted, via12, vline, middle, centre_y, gate_reach, tie_dummy

RING = 0.34
WIRE = 0.32
TRACK = 0.3
PITCH = 0.6            # track pitch in every channel

# NMOS array: instance, drain, gate, source, w, l, low-Vt
UNIT_W = 4.0
ARRAY_L = 4
NMOS = [
    ("xota_xmnl", "nl", "ng", "VSS", 16, 4, True),
    ("xota_xmnr", "nr", "ng", "VSS", 16, 4, True),
    ("xota_xmkl", "dl", "vb", "nl", 16, 4, True),
    ("xota_xmkr", "dr", "vb", "nr", 16, 4, True),
    ("xota_xmd", "nd", "NGATE", "VSS", 16, 4, True),
    ("xota_xmkd", "vg", "vb", "nd", 16, 4, True),
    ("xota_xmv1", "vb", "vb", "vm", 8, 4, False),
    ("xota_xmv2", "vm", "vb", "VSS", 8, 4, False),
    ("xmir_xmcn", "vcp", "NGATE", "VSS", 8, 4, True),
    ("xmir_xmgn", "VGC", "NGATE", "VSS", 16, 4, True),
]

# array rows, bottom to top; x is a low-Vt dummy unit on VSS
#
#     x  E  W  K  M  x  M  K  V  E  x
#     x  E  V  M  K  x  K  M  W  E  x
#     x  G  D  A  B  C  B  A  D  G  x
#     x  D  G  B  A  C  A  B  G  D  x
#
# A xmnl and B xmnr share the array centre, as do their cascodes K xmkl and M xmkr,
# and D xmd, E xmkd, G xmgn and C xmcn. V xmv1 and W xmv2 make the cascode bias.
PICTURE = ["xDGBACABGDx", "xGDABCBADGx", "xEVMKxKMWEx", "xEWKMxMKVEx"]
LETTERS = {"A": "xota_xmnl", "B": "xota_xmnr", "K": "xota_xmkl", "M": "xota_xmkr", "D": "xota_xmd",
           "E": "xota_xmkd", "V": "xota_xmv1", "W": "xota_xmv2", "C": "xmir_xmcn", "G": "xmir_xmgn"}

# small NMOS in the row under the main channel: instance, drain, gate, source, w, l, x
SWITCHES = [
    ("xota_xol", "OTAOUT", "CHOP", "dl", 0.42, 0.15, 37.0),
    ("xota_xdl", "ng", "chopb", "dl", 0.42, 0.15, 38.8),
    ("xota_xdr", "ng", "CHOP", "dr", 0.42, 0.15, 44.45),
    ("xota_xor", "OTAOUT", "chopb", "dr", 0.42, 0.15, 46.25),
    ("xota_xmpo", "OTAOUT", "pwrupb", "VSS", 0.42, 0.5, 69.0),
    ("xota_xmpl2", "ng", "pwrupb", "VSS", 0.42, 0.5, 71.0),
    ("xota_xmpb", "vb", "pwrupb", "VSS", 0.42, 0.5, 73.0),
]

# cascode bias source xmvb, in the pair ring
BIAS_X = 74.5

# zero resistor: two strips in series, OTAOUT at the top of A, Cc's top plate at the top of B
RZ_W, RZ_L, RZ_PITCH = 1.41, 35.8, 2.0

# input pair units, left to right; x is a dummy unit on VDD
#
#     x  A  B  B  A  A  B  B  A  x
#
# A xmpl (drain dl, gate gl), B xmpr (drain dr, gate gr), four w 8 units each.
PAIR = "xABBAABBAx"
PAIR_NETS = {"A": ("dl", "gl"), "B": ("dr", "gr")}
PAIR_W, PAIR_L, PAIR_FINGERS = 8.0, 0.35, 4
PAIR_PITCH = 3.5
PAIR_X = 24.785        # puts the VSS riser at x = 52.5 in a gap between units

# input chopper, a PMOS above its NMOS at each x: drain, PMOS gate, NMOS gate, source
CHOPPER = [(20.0, "gl", "CHOP", "chopb", "ve1"), (21.8, "gl", "chopb", "CHOP", "vr"),
           (61.25, "gr", "CHOP", "chopb", "vr"), (63.05, "gr", "chopb", "CHOP", "ve1")]

# main channel between the rings, top to bottom
# ve1, vr and OTAOUT end on left-edge pads, so they sit two tracks apart
MAIN = ["tail", "gl", "ve1", "gr", "dl", "vr", "dr", "CHOP", "OTAOUT", "chopb", "ng", "pwrupb", "vb", "VGC"]
# tracks inside the PMOS ring under the pair, top to bottom, and where each drops to the channel
INNER = {"gl": 25.0, "gr": 25.6, "dl": 26.2, "dr": 26.8}

# vertical met2 lines at the left; each leaves the array channel at its x
RISERS = {"OTAOUT": 6.6, "dl": 7.3, "dr": 8.0, "ng": 8.7, "vb": 9.4}
TOP_PADS = {"CHOP": 5.0, "pwrupb": 5.8, "chopb": 10.0, "VGC": 10.8, "vg": 11.6,
            "NGATE": 12.4, "tail": 13.5, "vcp": 16.0}
VSS_X = (2.6, 17.0, 52.5, 67.74)
VDD_X = (3.4, 14.5)

ARRAY_X = 18.5
COLUMN = 5.4           # array column pitch
ROW = 5.8              # array row pitch
SLOTS = [0.7, 1.2, 1.7, 2.2, 2.7, 3.2, 3.7]    # bus x inside a unit, from its left edge

RIGHT = 78.5
CAP = 50.0


class Channel:
    """Horizontal met1 tracks with met2 drops onto them."""

    def __init__(self, c, tracks):
        self.c, self.tracks, self.reach = c, tracks, {}

    def drop(self, net, x, y=None, start_via=False):
        track = self.tracks[net]
        if y is not None:
            vline(self.c, x, y, track)
            if start_via:
                via12(self.c, x, y)
        via12(self.c, x, track)
        self.reach.setdefault(net, []).append(x)

    def draw(self):
        for net, xs in self.reach.items():
            y = self.tracks[net]
            self.c.box("met1", min(xs) - WIRE / 2, y - TRACK / 2, max(xs) + WIRE / 2, y + TRACK / 2)


def tracks(names, top):
    return {net: top - PITCH * index for index, net in enumerate(names)}


def draw(canvas, x0, y0):
    c = Shifted(canvas, x0, y0)
    pins = {}

    def pad(net, x, y, via=False):
        c.box("met2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        if via:
            c.via(x, y, "met1", "met2", size=0.6)
        pins.setdefault(net, []).append((x + x0, y + y0))

    devices = {name: (drain, gate, source, w, l, lvt) for name, drain, gate, source, w, l, lvt in NMOS}
    for name, (drain, gate, source, w, l, lvt) in devices.items():
        units = sum(row.count(letter) for row in PICTURE for letter, n in LETTERS.items() if n == name)
        assert abs(units * UNIT_W - w) < 1e-6 and l == ARRAY_L, name
    array_nets = {n for d in devices.values() for n in d[:3]} - {"VSS"}

    # vertical plan, bottom up: Cc, array ring, main channel, pair ring
    left = 1.0
    p_bottom = CAP + 1.6

    # VSS rail pieces per array row, cut around units whose source is not VSS
    columns = [ARRAY_X + COLUMN * k for k in range(len(PICTURE[0]))]
    unit_length = 0.6 + ARRAY_L
    rails, island_rails = [], {}
    for j, row in enumerate(PICTURE):
        gaps = [(columns[k] - 0.3, columns[k] + unit_length + 0.3) for k, letter in enumerate(row)
                if letter != "x" and devices[LETTERS[letter]][2] != "VSS"]
        edges = [left + RING] + [v for gap in gaps for v in gap] + [RIGHT - RING]
        for x1, x2 in zip(edges[::2], edges[1::2]):
            if x2 - x1 < 1.2:
                continue
            rails.append((j, x1, x2))
            if left + RING < x1 and x2 < RIGHT - RING:
                k = min(k for k in range(len(columns)) if columns[k] >= x1)
                island_rails[(j, k)] = (x1, x2)
                array_nets.add("VSS")
    array_nets = sorted(array_nets)

    low_top = p_bottom + RING + 0.45 + PITCH * (len(array_nets) - 1)
    low = Channel(c, tracks(array_nets, low_top))
    array_y = [low_top + 0.15 + 0.3 + 0.73 + ROW * j for j in range(len(PICTURE))]
    rail_top = array_y[-1] + UNIT_W + 0.75
    switch_top = rail_top + 1.45
    p_top = switch_top + 1.39
    main = Channel(c, tracks(MAIN, p_top + 0.45 + PITCH * (len(MAIN) - 1)))
    n_bottom = p_top + 0.9 + PITCH * (len(MAIN) - 1) + 0.45
    inner = Channel(c, tracks(list(INNER), n_bottom + RING + 0.45 + PITCH * (len(INNER) - 1)))
    pair_y = n_bottom + RING + 0.45 + PITCH * (len(INNER) - 1) + 0.15 + 0.3 + 0.73
    n_top = pair_y + PAIR_W / PAIR_FINGERS + 1.75 + RING
    pad_y = n_top + 0.18 - 0.3        # pads reach the well's top edge
    ring(c, left, p_bottom, RIGHT, p_top, "p")
    ring(c, left, n_bottom, RIGHT, n_top, "n")

    # NMOS array
    buses = {}
    for k in range(len(columns)):
        nets = []
        for j, row in enumerate(PICTURE):
            if row[k] != "x":
                nets += [n for n in devices[LETTERS[row[k]]][:3] if n != "VSS" and n not in nets]
            if (j, k) in island_rails and "VSS" not in nets:
                nets.append("VSS")
        assert len(nets) <= len(SLOTS), k
        buses[k] = {net: columns[k] + SLOTS[index] for index, net in enumerate(nets)}
    bus_top = {}
    for j, row in enumerate(PICTURE):
        y = array_y[j]
        rail = (y + UNIT_W + 0.35, y + UNIT_W + 0.75)
        for k, letter in enumerate(row):
            m = mos(c, columns[k], y, UNIT_W, ARRAY_L, 1, "n", lvt=letter == "x" or devices[LETTERS[letter]][5])
            if letter == "x":
                tie_dummy(c, m)
                continue
            drain, gate, source = devices[LETTERS[letter]][:3]
            x = buses[k][drain]
            c.box("met1", x - WIRE / 2, middle(m) - 0.15, m.strips[1] + 0.115, middle(m) + 0.15)
            via12(c, x, middle(m))
            bus_top[(k, drain)] = max(bus_top.get((k, drain), 0), middle(m))
            x = buses[k][gate]
            via12(c, x, centre_y(m.gate_bar))
            bus_top[(k, gate)] = max(bus_top.get((k, gate), 0), centre_y(m.gate_bar))
            if source != "VSS":
                x = buses[k][source]
                c.box("met1", m.upper_bar[0], m.upper_bar[1], x + WIRE / 2, m.upper_bar[3])
                via12(c, x, centre_y(m.upper_bar))
                bus_top[(k, source)] = max(bus_top.get((k, source), 0), centre_y(m.upper_bar))
        for row_index, x1, x2 in rails:
            if row_index == j:
                c.box("met1", x1, rail[0], x2, rail[1])
                tap_strip(c, x1, x2, rail[0] + 0.03, rail[1] - 0.03, "p")
        for (row_index, k) in island_rails:
            if row_index == j:
                via12(c, buses[k]["VSS"], sum(rail) / 2)
                bus_top[(k, "VSS")] = max(bus_top.get((k, "VSS"), 0), sum(rail) / 2)
    for (k, net), top in bus_top.items():
        low.drop(net, buses[k][net], top)

    # array nets out of the ring: pad lines to the top edge, risers to the main channel, VSS to the ring
    if "VSS" in array_nets:
        low.drop("VSS", left + RING / 2)
    for net in array_nets:
        if net in RISERS:
            low.drop(net, RISERS[net])
            vline(c, RISERS[net], low.tracks[net], main.tracks[net])
            main.drop(net, RISERS[net])
        elif net in TOP_PADS:
            low.drop(net, TOP_PADS[net])
            vline(c, TOP_PADS[net], low.tracks[net], pad_y)
            pad(net, TOP_PADS[net], pad_y)
    main.drop("VGC", TOP_PADS["VGC"])

    # load and output chopper about the pair centre, power-down at the right
    for name, drain, gate, source, w, l, x in SWITCHES:
        m = mos(c, x, switch_top - w, w, l, 1, "n")
        main.drop(gate, x - 0.45, gate_reach(c, m, x - 0.45))
        main.drop(drain, m.strips[1], middle(m))
        if source == "VSS":
            c.box("met1", m.strips[0] - 0.115, m.upper_bar[1], m.strips[0] + 0.115, p_top - RING / 2)
        else:
            main.drop(source, m.strips[0], centre_y(m.upper_bar), start_via=True)

    # input chopper: transmission gates, PMOS in the pair ring above each NMOS
    for x, drain, p_gate, n_gate, source in CHOPPER:
        p = mos(c, x, pair_y, 0.42, 0.35, 1, "p", lvt=True)
        main.drop(p_gate, x - 0.45, gate_reach(c, p, x - 0.45))
        main.drop(source, p.strips[0], centre_y(p.upper_bar), start_via=True)
        main.drop(drain, p.strips[1], middle(p))
        n = mos(c, x, switch_top - 0.42, 0.42, 0.15, 1, "n", lvt=True)
        main.drop(n_gate, x + 1.35, gate_reach(c, n, x + 1.35))
        main.drop(source, n.strips[0], centre_y(n.upper_bar), start_via=True)
        vline(c, n.strips[1], middle(n), main.tracks[drain])

    # input pair
    tail = []
    for k, letter in enumerate(PAIR):
        x = PAIR_X + PAIR_PITCH * k
        m = mos(c, x, pair_y, PAIR_W, PAIR_L, PAIR_FINGERS, "p", lvt=True)
        if letter == "x":
            tie_dummy(c, m)
            c.box("met1", m.upper_bar[0], m.upper_bar[1], m.upper_bar[2], n_top - RING / 2)
            continue
        drain, gate = PAIR_NETS[letter]
        inner.drop(drain, m.strips[1], middle(m))
        inner.drop(gate, x + 2.3, centre_y(m.gate_bar), start_via=True)
        tail.append(m.upper_bar)
    c.box("psdm", PAIR_X - 0.125, pair_y - 0.125, m.x + m.length + 0.125, m.top + 0.125)
    c.box("met1", tail[0][0], tail[0][1], tail[-1][2], tail[0][3] + 0.7)
    tail_x = PAIR_X + PAIR_PITCH * (len(PAIR) // 2) - 0.285
    main.drop("tail", tail_x, tail[0][3] + 0.35, start_via=True)
    for net, x in INNER.items():
        inner.drop(net, x)
        vline(c, x, inner.tracks[net], main.tracks[net])
        main.drop(net, x)

    # cascode bias source, body and source on VDD
    m = mos(c, BIAS_X, pair_y, 4, 1, 2, "p")
    c.box("met1", m.upper_bar[0], m.upper_bar[1], m.upper_bar[2], n_top - RING / 2)
    main.drop("vb", m.strips[1], middle(m))
    main.drop("VGC", BIAS_X + 2.3, centre_y(m.gate_bar), start_via=True)

    # Cc: met3 bottom plate on VSS, met4 top plate on cz
    plate_x1, plate_x2 = left, left + CAP + 1.4
    cap_x1, cap_y1 = plate_x1 + 1.2, 0.2
    cap_x2, cap_y2 = cap_x1 + CAP, cap_y1 + CAP
    c.box("met3", plate_x1, 0, plate_x2, cap_y2 + 0.2)
    mim_plates(c, cap_x1, cap_y1, cap_x2, cap_y2)
    c.box("met2", plate_x1, 0.2, cap_x1 - 0.2, p_bottom + RING)
    c.cuts("via2", plate_x1 + 0.15, 0.35, cap_x1 - 0.35, cap_y2 - 0.2, 0.2, 0.2)
    c.cuts("via", plate_x1 + 0.1, p_bottom + 0.05, cap_x1 - 0.3, p_bottom + RING - 0.05, 0.15, 0.17)

    # zero resistor in its own ring right of Cc
    inset = RING + 0.6 + RES_IMPLANT
    rz_ring = plate_x2 + 3.6
    strips = [rz_ring + inset, rz_ring + inset + RZ_PITCH]
    strip_y = 0.125 + inset
    ends = [resistor(c, x, strip_y, RZ_W, RZ_L, vertical=True) for x in strips]
    resistor_implants(c, strips[0], strip_y, strips[1] + RZ_W, strip_y + RZ_L + 2 * END)
    rz_top = strip_y + RZ_L + 2 * END + inset
    ring(c, rz_ring, 0.125, strips[1] + RZ_W + inset, rz_top, "p")
    c.box("met1", strips[1] + RZ_W + inset - 1.6, rz_top, strips[1] + RZ_W + inset, p_bottom + RING)
    c.box("met1", strips[0] + RZ_W, ends[0][0][1] - 0.6, strips[1], ends[0][0][1] + 0.6)

    # top plate out to B through a met3 island and a met4 tab
    cz = ends[0][1]
    island = (plate_x2 + 1.3, cz[1] - 0.8, plate_x2 + 2.9, cz[1] + 0.8)
    c.box("met3", *island)
    c.cuts("via3", island[0] + 0.15, island[1] + 0.15, island[2] - 0.15, island[3] - 0.15, 0.2, 0.2)
    c.box("met4", cap_x2 - 0.5, island[1], island[2], island[3])
    c.box("met2", island[0], island[1], island[2], island[3])
    c.cuts("via2", island[0] + 0.15, island[1] + 0.15, island[2] - 0.15, island[3] - 0.15, 0.2, 0.2)
    c.via(*cz, "met1", "met2")
    c.box("met2", island[2] - 0.1, cz[1] - 0.25, cz[0] + 0.25, cz[1] + 0.25)

    # OTAOUT down the left side and under the array to A
    riser = RISERS["OTAOUT"]
    otaout = ends[1][1]
    run_y = cap_y2 + 0.2 + 0.6
    c.via(*otaout, "met1", "met2")
    vline(c, otaout[0], otaout[1], run_y)
    c.box("met2", riser - WIRE / 2, run_y - WIRE / 2, otaout[0] + WIRE / 2, run_y + WIRE / 2)
    vline(c, riser, run_y, main.tracks["OTAOUT"])
    main.drop("OTAOUT", riser)

    # pads: shared nets on the top edge, inputs and OTAOUT on the left edge
    for net in ("CHOP", "pwrupb", "chopb", "tail"):
        main.drop(net, TOP_PADS[net])
        vline(c, TOP_PADS[net], main.tracks[net], pad_y)
        pad(net, TOP_PADS[net], pad_y)
    for x in VSS_X:
        via12(c, x, p_top - RING / 2)
        vline(c, x, p_top - RING / 2, pad_y)
        pad("VSS", x, pad_y)
    for x in VDD_X:
        pad("VDD", x, pad_y, via=True)
    for net in ("ve1", "vr", "OTAOUT"):
        main.drop(net, 0.3)
        pad(net, 0.3, main.tracks[net])
    pad("VSS", left + RING / 2, p_bottom + 2.0, via=True)
    pad("VDD", left + RING / 2, n_bottom + 2.0, via=True)

    low.draw()
    main.draw()
    inner.draw()
    e = c.extent
    return pins, (e[0] + x0, e[1] + y0, e[2] + x0, e[3] + y0)
