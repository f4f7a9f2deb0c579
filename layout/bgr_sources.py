"""PMOS side of peltick_bgr: VG source array, cascodes, swap of branch b and the ramp copy, bias, start-up and local inverters."""

from draw import Canvas, mos, ring, tap_strip

RING = 0.34
UNIT_W = 2.25          # each source device is two units of this width, l = 9
UNIT_L = 9.6           # diffusion length of one unit
PITCH = 10.2           # column pitch of the source array
ROW = 4.05             # row pitch of the source array
WIRE = 0.32            # met2 drops and met1 via pads
TRACK = 0.3            # met1 channel tracks

# source array, rows top to bottom; x is a dummy unit on VDD
#
#     x  x  x  x  x
#     x  T  D  U  x
#     x  A  R  B  x
#     x  B  R  A  x
#     x  U  D  T  x
#     x  x  x  x  x
#
# A xmba, B xmbb, R xmr: each pair of units shares the array centre.
# T xmta, U xmtb, D xmdd sit around them with the same centre.
PICTURE = ["xxxxx", "xTDUx", "xARBx", "xBRAx", "xUDTx", "xxxxx"]
UNITS = {"A": "sa", "B": "sb", "R": "sr", "D": "vg", "T": "tail", "U": "tail"}

# drain bus x in each interior column, from the column's left edge
BUSES = {1: {"tail": 1.0, "sb": 2.0, "sa": 6.4},
         2: {"vg": 1.0, "sr": 4.0},
         3: {"sb": 3.2, "sa": 7.6, "tail": 8.6}}

# channel between the PMOS and NMOS rings; su, sh and sub share slots with svr, src and CHOP
TRACKS = {"svr": 5.3, "su": 5.3, "src": 5.9, "sh": 5.9, "ve1": 6.5, "vr": 7.1, "CHOP": 7.7, "sub": 7.7,
          "chopb": 8.3, "PWRUP": 8.9, "pwrupb": 9.5, "vg": 10.1, "vcp": 10.7, "VGC": 11.3,
          "NGATE": 11.9, "tail": 12.5}

PAD_Y = 0.47


class Shifted:
    """Draws through a canvas with an offset and keeps the extent of what it drew."""

    def __init__(self, canvas, x0, y0):
        self.canvas, self.x0, self.y0 = canvas, x0, y0
        self.extent = None

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        if self.extent is None:
            self.extent = [x1, y1, x2, y2]
        else:
            e = self.extent
            self.extent = [min(e[0], x1), min(e[1], y1), max(e[2], x2), max(e[3], y2)]
        self.canvas.box(layer, x1 + self.x0, y1 + self.y0, x2 + self.x0, y2 + self.y0)
        return x1, y1, x2, y2

    cuts = Canvas.cuts
    stack = Canvas.stack
    via = Canvas.via


def via12(c, x, y):
    c.via(x, y, "met1", "met2", size=WIRE)


def vline(c, x, y1, y2):
    c.box("met2", x - WIRE / 2, min(y1, y2) - WIRE / 2, x + WIRE / 2, max(y1, y2) + WIRE / 2)


def middle(m):
    return m.y + m.width / 2


def centre_y(bar):
    return (bar[1] + bar[3]) / 2


def gate_reach(c, m, x):
    """Extends a gate strap sideways to a via at x; returns the strap's centre y."""
    bar = m.gate_bar
    c.box("met1", min(x - WIRE / 2, bar[0]), bar[1], max(x + WIRE / 2, bar[2]), bar[3])
    via12(c, x, centre_y(bar))
    return centre_y(bar)


def tie_dummy(c, m):
    """Gate and drains of a dummy onto its sources."""
    c.box("met1", m.strips[0] - 0.115, m.gate_bar[1], m.strips[0] + 0.115, m.y + 0.05)
    for index, x in enumerate(m.strips):
        if index % 2:
            c.box("met1", x - 0.115, m.top - 0.05, x + 0.115, m.upper_bar[1] + 0.01)


class Channel:
    """Horizontal met1 tracks with met2 drops onto them."""

    def __init__(self, c):
        self.c = c
        self.reach = {}

    def drop(self, net, x, y, start_via=False, end=None):
        """A met2 drop from (x, y) to the net's track; end carries it on past the track."""
        track = TRACKS[net]
        vline(self.c, x, y, track if end is None else end)
        via12(self.c, x, track)
        if start_via:
            via12(self.c, x, y)
        self.reach.setdefault(net, []).append(x)

    def draw(self):
        for net, xs in self.reach.items():
            y = TRACKS[net]
            self.c.box("met1", min(xs) - WIRE / 2, y - TRACK / 2, max(xs) + WIRE / 2, y + TRACK / 2)


def draw(canvas, x0, y0):
    c = Shifted(canvas, x0, y0)
    pins = {}
    channel = Channel(c)

    def pad(net, x, y, via=False):
        c.box("met2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        if via:
            c.via(x, y, "met1", "met2", size=0.6)
        pins.setdefault(net, []).append((x + x0, y + y0))

    # outline of the main rings
    left = 0.9
    column = [left + RING + 1.06 + PITCH * k for k in range(5)]
    right = column[4] + UNIT_L + 1.0 + RING
    inner_left, inner_right = left + RING, right - RING
    centre = column[2] + UNIT_L / 2
    array_y = [23.95 + ROW * j for j in range(6)]
    n_bottom = 13.2
    n_top = array_y[5] + UNIT_W + 0.75 + 0.3 + RING
    p_bottom, p_top = 0.3, 4.7
    ring(c, left, n_bottom, right, n_top, "n")
    ring(c, left, p_bottom, right, p_top, "p")

    # source array
    rows = list(reversed(PICTURE))
    bus_top = array_y[4] + UNIT_W / 2
    gate_rows = []
    for j, row in enumerate(rows):
        y = array_y[j]
        c.box("met1", inner_left, y + UNIT_W + 0.35, inner_right, y + UNIT_W + 0.75)
        c.box("psdm", column[0] - 0.125, y - 0.125, column[4] + UNIT_L + 0.125, y + UNIT_W + 0.125)
        if j < len(rows) - 1:
            tap_strip(c, inner_left, inner_right, y + UNIT_W + 0.38, y + UNIT_W + 0.72, "n")
        for k, letter in enumerate(row):
            m = mos(c, column[k], y, UNIT_W, 9, 1, "p")
            if letter == "x":
                tie_dummy(c, m)
                continue
            bus = column[k] + BUSES[k][UNITS[letter]]
            c.box("met1", bus - WIRE / 2, middle(m) - 0.15, m.strips[1] + 0.115, middle(m) + 0.15)
            via12(c, bus, middle(m))
            if k == 1:
                gate_rows.append((m.gate_bar[1], m.gate_bar[3]))
    for bottom, top in gate_rows:
        c.box("met1", column[1] + 0.2, bottom, column[3] + UNIT_L - 0.2, top)
        via12(c, column[2] + BUSES[2]["vg"], (bottom + top) / 2)

    # cascodes, same order as the middle source rows; the pitch puts da and db symmetric about the centre
    cascode_y = 18.62
    cascode_pitch = PITCH - 1.655
    xmca_x = column[1] + 5.0
    cascodes = {}
    for index, name in enumerate(["dummy", "xmca", "xmrc", "xmcb", "dummy"]):
        m = mos(c, xmca_x + (index - 1) * cascode_pitch, cascode_y, 4.5, 1, 2, "p", lvt=True)
        if name == "dummy":
            tie_dummy(c, m)
            edge = inner_left if index == 0 else inner_right
            c.box("met1", edge, m.upper_bar[1], m.upper_bar[2] if index == 0 else m.upper_bar[0], m.upper_bar[3])
        cascodes[name] = m
    vcp_x = 16.0
    gate = cascodes["xmca"].gate_bar
    c.box("met1", vcp_x - WIRE / 2, gate[1], cascodes["xmcb"].gate_bar[2], gate[3])

    # source buses down to the cascodes and the join tracks above them
    sa_y, sb_y = 22.1, 22.7
    c.box("met1", column[1] + BUSES[1]["sa"] - WIRE / 2, sa_y - TRACK / 2,
          column[3] + BUSES[3]["sa"] + WIRE / 2, sa_y + TRACK / 2)
    c.box("met1", column[1] + BUSES[1]["sb"] - WIRE / 2, sb_y - TRACK / 2,
          column[3] + BUSES[3]["sb"] + WIRE / 2, sb_y + TRACK / 2)
    # sa lands on xmca; sb and sr pass the cascodes to the swap below them
    x = column[1] + BUSES[1]["sa"]
    landing = centre_y(cascodes["xmca"].upper_bar)
    vline(c, x, bus_top, landing)
    via12(c, x, landing)
    via12(c, x, sa_y)
    for k, net in ((1, "sb"), (3, "sb"), (3, "sa")):
        x = column[k] + BUSES[k][net]
        vline(c, x, bus_top, sa_y if net == "sa" else sb_y)
        via12(c, x, sa_y if net == "sa" else sb_y)

    channel.drop("vg", column[2] + BUSES[2]["vg"], bus_top)
    channel.drop("tail", column[1] + BUSES[1]["tail"], bus_top, end=PAD_Y)
    channel.drop("tail", column[3] + BUSES[3]["tail"], bus_top)
    pad("tail", column[1] + BUSES[1]["tail"], PAD_Y)

    # cascode outputs and bias
    channel.drop("vcp", vcp_x, centre_y(gate), start_via=True, end=PAD_Y)
    pad("vcp", vcp_x, PAD_Y)
    # xmca drains into VE1 and xmcb into VR; the sources of xmcb (svr) and xmrc (src) drop to the swap
    channel.drop("ve1", cascodes["xmca"].strips[1], middle(cascodes["xmca"]))
    channel.drop("vr", cascodes["xmcb"].strips[1], middle(cascodes["xmcb"]))
    # (x clear of each cascode's drain bar and of the swap's drain bars below)
    channel.drop("svr", 35.4, centre_y(cascodes["xmcb"].upper_bar), start_via=True)
    channel.drop("src", 28.5, centre_y(cascodes["xmrc"].upper_bar), start_via=True)
    # IPTAT swings with the ramp every period. It climbs on met4 over the ramp copy's own column and
    # leaves above the part, clear of the branch and swap wiring, which it kicked by 1 mV a reset.
    iptat_x, iptat_y = cascodes["xmrc"].strips[1], middle(cascodes["xmrc"])
    exit_y = n_top + 1.5
    c.stack(iptat_x - 0.3, iptat_y - 0.3, iptat_x + 0.3, iptat_y + 0.3, "met2", "met4")
    c.box("met4", iptat_x - 0.2, iptat_y - 0.2, iptat_x + 0.2, exit_y + 0.2)
    c.box("met4", iptat_x - 0.2, exit_y - 0.2, right + 2.0, exit_y + 0.2)
    pins["IPTAT"] = [(right + 1.7 + x0, exit_y + y0)]

    # small PMOS row, tops aligned so sources meet one VDD rail
    row_top = n_bottom + RING + 1.1 + 2.0

    def pmos(x, w, l, fingers=1, lvt=False):
        return mos(c, x, row_top - w / fingers, w, l, fingers, "p", lvt=lvt)

    rail = (row_top + 0.35, row_top + 0.75)

    # cascode and comparator bias diodes
    diode = pmos(2.3, 0.42, 4, lvt=True)
    channel.drop("vcp", 1.85, gate_reach(c, diode, 1.85))
    channel.drop("vcp", diode.strips[1], middle(diode))
    vgc_diode = pmos(7.8, 4, 1, fingers=2)
    channel.drop("VGC", 7.35, gate_reach(c, vgc_diode, 7.35))
    channel.drop("VGC", vgc_diode.strips[1], middle(vgc_diode))

    # swap of branch b's source (sb) and the ramp copy's (sr) between the VR cascode (svr) and the
    # ramp's (src), placed symmetric about the array centre
    #
    #   sb:  svr (CHOP)  src (chopb)   |   sr:  svr (chopb)  src (CHOP)
    #
    # Each pair shares its source on a met1 bar, which a met2 line from the array reaches past the cascodes
    # (sb in the gap between xmca and xmrc at x = 21, sr down its own bus over xmrc).
    swap_a = centre - 7.5
    swap_b = 2 * centre - (swap_a + 1.8) - 0.95
    swaps = [(swap_a, "svr", "CHOP"), (swap_a + 1.8, "src", "chopb"),
             (swap_b, "svr", "chopb"), (swap_b + 1.8, "src", "CHOP")]
    c.box("met1", inner_left, rail[0], swap_a - 0.2, rail[1])
    c.box("met1", swap_b + 1.8 + 0.55, rail[0], inner_right, rail[1])
    nmos_top = p_top - RING - 0.3 - 0.75
    switches = []
    for x, drain, p_gate in swaps:
        p = pmos(x, 0.84, 0.35, lvt=True)
        channel.drop(p_gate, x - 0.45, gate_reach(c, p, x - 0.45))
        channel.drop(drain, p.strips[1], middle(p))
        switches.append(p)
    for (first, second), x in (((0, 1), 21.0), ((2, 3), column[2] + BUSES[2]["sr"])):
        bar = switches[first].upper_bar
        c.box("met1", min(x - WIRE / 2, bar[0]), bar[1], switches[second].upper_bar[2], bar[3])
        top = sb_y if first == 0 else bus_top
        vline(c, x, top, centre_y(bar))
        via12(c, x, centre_y(bar))
    via12(c, 21.0, sb_y)

    # power-down pull-ups
    for x, drain in ((37.2, "VGC"), (39.2, "vg"), (42.6, "vcp")):
        m = pmos(x, 0.84, 0.5)
        channel.drop("PWRUP", x - 0.45, gate_reach(c, m, x - 0.45))
        channel.drop(drain, m.strips[1], middle(m))

    # local inverters and NGATE pull-down, NMOS under PMOS
    c.box("met1", 44.3, nmos_top + 0.35, inner_right, nmos_top + 0.75)
    for x, gate_net, drain, l in ((44.5, "PWRUP", "pwrupb", 1), (47.0, "CHOP", "chopb", 1),
                                  (49.5, "pwrupb", "NGATE", 0.5)):
        if drain != "NGATE":
            p = pmos(x, 0.84, l)
            channel.drop(gate_net, x - 0.45, gate_reach(c, p, x - 0.45))
            channel.drop(drain, p.strips[1], middle(p))
        n = mos(c, x, nmos_top - 0.42, 0.42, l, 1, "n")
        channel.drop(gate_net, x - 0.45, gate_reach(c, n, x - 0.45))
        channel.drop(drain, n.strips[1], middle(n))

    # pads toward the OTA below, and toward the PNPs on the left
    for net, x in (("PWRUP", 4.2), ("CHOP", 5.0), ("pwrupb", 5.8), ("chopb", 10.0), ("VGC", 10.8),
                   ("vg", 11.6), ("NGATE", 12.4)):
        vline(c, x, TRACKS[net], PAD_Y)
        channel.drop(net, x, TRACKS[net])
        pad(net, x, PAD_Y)
    for x in (3.4, 14.5):
        vline(c, x, n_bottom + RING / 2, PAD_Y)
        via12(c, x, n_bottom + RING / 2)
        pad("VDD", x, PAD_Y)
    for x in (2.6, 17.0, 52.5):
        pad("VSS", x, p_bottom + RING / 2, via=True)
    for net, x in (("ve1", 0.3), ("vr", 1.1)):
        channel.drop(net, x, TRACKS[net])
        pad(net, x, TRACKS[net])
    pad("VDD", left + RING / 2, 30.0, via=True)
    pad("VSS", left + RING / 2, 2.5, via=True)

    # start-up, kept together at the right end: PMOS in the middle, the VG sink's row above
    start = right + 1.7
    s_top = n_bottom + RING + 1.1 + 1.5
    ring(c, start, n_bottom, start + 20.2, s_top + 0.75 + 0.3 + RING, "n")
    ring(c, start, p_bottom, start + 25.44, p_top, "p")
    c.box("met1", inner_right, 14.0, start + RING, 14.5)
    c.box("met1", inner_right, 1.0, start + RING, 1.5)

    def spmos(x, w, l, fingers=1):
        return mos(c, start + x, s_top - w / fingers, w, l, fingers, "p")

    def snmos(x, w, l, top=nmos_top):
        return mos(c, start + x, top - w, w, l, 1, "n")

    sense = spmos(1.5, 1.5, 1)
    channel.drop("VGC", start + 1.05, gate_reach(c, sense, start + 1.05))
    channel.drop("su", sense.strips[1], middle(sense))
    pins["su"] = [(sense.strips[1] + x0, 10.0 + y0)]
    hold = spmos(4.2, 0.84, 0.5)
    channel.drop("pwrupb", start + 3.75, gate_reach(c, hold, start + 3.75))
    channel.drop("sh", hold.strips[1], middle(hold))
    c.box("met1", start + RING, s_top + 0.35, start + 5.7, s_top + 0.75)
    injector = spmos(6.6, 2.1, 2, fingers=2)      # xmsi1 to xmsi5 as one device
    channel.drop("su", start + 6.15, gate_reach(c, injector, start + 6.15))
    channel.drop("sh", injector.strips[0], centre_y(injector.upper_bar), start_via=True)
    channel.drop("NGATE", injector.strips[1], middle(injector))
    inverter = spmos(12.3, 0.42, 0.5)
    channel.drop("su", start + 11.9, gate_reach(c, inverter, start + 11.9))
    channel.drop("sub", inverter.strips[1], middle(inverter))
    precharge = spmos(14.2, 0.42, 4)
    channel.drop("su", start + 13.85, gate_reach(c, precharge, start + 13.85))
    channel.drop("ve1", precharge.strips[1], middle(precharge))
    c.box("met1", injector.upper_bar[0], s_top + 0.35, precharge.upper_bar[2], s_top + 0.75)

    reset = snmos(1.5, 0.42, 0.5)
    channel.drop("pwrupb", start + 1.05, gate_reach(c, reset, start + 1.05))
    channel.drop("su", reset.strips[1], middle(reset))
    sink = snmos(3.3, 0.5, 20)
    channel.drop("vg", start + 20.0, gate_reach(c, sink, start + 20.0))
    channel.drop("su", sink.strips[1], middle(sink))
    c.box("met1", start + RING, nmos_top + 0.35, start + 25.44 - RING, nmos_top + 0.75)
    pad("VSS", start + 12.0, p_bottom + RING / 2, via=True)

    # VG sink and the sub inverter's NMOS, in their own ring, which a met2 strap ties to VSS
    row_bottom, row_top = s_top + 2.35, s_top + 6.75
    ring(c, start, row_bottom, start + 27.5, row_top, "p")
    upper_top = row_top - RING - 0.3 - 0.75
    c.box("met1", start + RING, upper_top + 0.35, start + 27.5 - RING, upper_top + 0.75)
    vline(c, start + 25.27, p_top - RING / 2, row_bottom + RING / 2)
    via12(c, start + 25.27, p_top - RING / 2)
    via12(c, start + 25.27, row_bottom + RING / 2)
    vg_sink = snmos(1.5, 0.5, 20, top=upper_top)
    channel.drop("vg", vg_sink.strips[1], middle(vg_sink))
    sub_n = snmos(23.5, 0.42, 0.5, top=upper_top)
    sub_reset = snmos(25.3, 0.42, 0.5, top=upper_top)
    sub_y = middle(sub_n)
    c.box("met2", start + 22.7 - WIRE / 2, sub_y - WIRE / 2, sub_reset.strips[1] + 0.13, sub_y + WIRE / 2)
    channel.drop("sub", start + 22.7, sub_y)
    gate_reach(c, vg_sink, start + 22.7)
    channel.drop("su", start + 24.35, gate_reach(c, sub_n, start + 24.35))
    channel.drop("pwrupb", start + 25.75, gate_reach(c, sub_reset, start + 25.75))

    channel.draw()
    e = c.extent
    return pins, (e[0] + x0, e[1] + y0, e[2] + x0, e[3] + y0)
