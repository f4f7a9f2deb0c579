"""Bipolar part of the peltick_bgr core: the 3 x 3 PNP array, R1 and the V_CTAT filter."""

import os

import klayout.db as db

from draw import RES_END as END, RES_IMPLANT, mim_plates, resistor, resistor_implants, ring, snap

KIT_GDS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"
PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
PNP_SIZE = 6.7

RING = 0.34          # tap ring width
MARGIN = 0.6         # ring inner edge to any device or implant

R1_W, R1_L, R1_PITCH = 1.41, 35.8, 2.0
RF_W, RF_L, RF_PITCH = 0.35, 25.0, 1.0
CF_SIDE = 22.0

PAD = 0.6


def _kit_cell(canvas, name):
    """The kit's fixed cell, read from the kit GDS at run time and copied once into the canvas's layout."""
    if canvas.layout.has_cell(name):
        return canvas.layout.cell(name)
    kit = db.Layout()
    kit.read(os.path.expandvars(KIT_GDS))
    cell = canvas.layout.create_cell(name)
    cell.copy_tree(kit.cell(name))
    return cell


def _nm(value):
    return int(round(snap(value) * 1000))


def _box(x1, y1, x2, y2):
    return db.Box(_nm(x1), _nm(y1), _nm(x2), _nm(y2))


def _row(start, stop, size, pitch):
    """Lower edges of square cuts spread over [start, stop], at least pitch apart, on the 5 nm grid."""
    count = max(1, int((stop - start - size) / pitch + 1e-9) + 1)
    step = (stop - start - size) / (count - 1) if count > 1 else 0.0
    step = max(pitch, step - step % 0.005) if count > 1 else 0.0
    first = snap((start + stop - size - (count - 1) * step) / 2)
    return [snap(first + k * step) for k in range(count)]


class _Part:
    """Boxes in the part's own coordinates, moved to the canvas by (x0, y0)."""

    def __init__(self, canvas, x0, y0):
        self.canvas, self.x0, self.y0 = canvas, x0, y0

    def box(self, layer, x1, y1, x2, y2):
        self.canvas.box(layer, self.x0 + x1, self.y0 + y1, self.x0 + x2, self.y0 + y2)

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        self.canvas.cuts(layer, self.x0 + x1, self.y0 + y1, self.x0 + x2, self.y0 + y2, size, space)

    def via(self, x, y, bottom, top, size=0.5):
        self.canvas.via(self.x0 + x, self.y0 + y, bottom, top, size)

    def ring(self, x1, y1, x2, y2):
        ring(self.canvas, self.x0 + x1, self.y0 + y1, self.x0 + x2, self.y0 + y2, "p", RING)

    def region(self, layer, region):
        moved = region.moved(_nm(self.x0), _nm(self.y0))
        self.canvas.top.shapes(self.canvas.index(layer)).insert(moved)

    def place(self, cell, x, y):
        at = db.DCplxTrans(1.0, 0, False, snap(self.x0 + x), snap(self.y0 + y))
        self.canvas.top.insert(db.DCellInstArray(cell.cell_index(), at))

    def pad(self, x, y):
        self.box("met2", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        return (snap(self.x0 + x), snap(self.y0 + y))


def draw(canvas, x0, y0):
    # the part's own origin sits inside the rings' implant overhang, so the bbox starts at (x0, y0)
    skirt = 0.125
    part = _Part(canvas, snap(x0 + skirt), snap(y0 + skirt))
    pins = {"ve1": [], "vr": [], "VCTAT": [], "VSS": []}

    # PNP array, in its own guard ring
    #
    #     Q2  Q2  Q2
    #     Q2  Q1  Q2      Q1 alone at the centre, every Q2 one pitch from it
    #     Q2  Q2  Q2      (the Q2 emitters share one met2 loop through the eight cell centres)
    #
    array_ring = 2 * (RING + MARGIN) + 3 * PNP_SIZE
    ax = ay = RING + MARGIN
    part.ring(0, 0, array_ring, array_ring)
    pnp = _kit_cell(canvas, PNP_CELL)
    centres = [ax + PNP_SIZE * (k + 0.5) for k in range(3)]
    for i in range(3):
        for j in range(3):
            part.place(pnp, ax + PNP_SIZE * i, ay + PNP_SIZE * j)

    # neighbouring collector rings merge into one tap grid, as their 0.26 um gap is below tap spacing
    span = 3 * PNP_SIZE
    for k in (1, 2):
        edge = PNP_SIZE * k
        for layer in ("tap", "li"):
            part.box(layer, ax + edge - 0.2, ay + 0.13, ax + edge + 0.2, ay + span - 0.13)
            part.box(layer, ax + 0.13, ay + edge - 0.2, ax + span - 0.13, ay + edge + 0.2)

    # ve1 leaves Q1 on met2, dives under the Q2 loop on met1 and comes up outside it
    crossing_y = ay + 2 * PNP_SIZE
    dive_x, rise_x = ax + 15.4, ax + 18.1
    jumper = (dive_x - 0.25, crossing_y - 0.25, rise_x + 0.25, crossing_y + 0.25)
    keep_out = _box(jumper[0] - 0.3, jumper[1] - 0.3, jumper[2] + 0.3, jumper[3] + 0.3)

    # VSS met1 sheet: collector and base rings strapped, holes at the emitters and the ve1 jumper
    sheet = db.Region(_box(0, 0, array_ring, array_ring))
    holes = db.Region(keep_out)
    for cx in centres:
        for cy in centres:
            holes.insert(_box(cx - 1.85, cy - 1.85, cx + 1.85, cy + 1.85))
    part.region("met1", sheet - holes)
    contacts = db.Region()
    for i in range(3):
        for j in range(3):
            left, bottom = ax + PNP_SIZE * i, ay + PNP_SIZE * j
            for low, high in ((0.38, 6.32), (1.125, 5.575)):
                along = _row(low - 0.085, high + 0.085, 0.17, 0.37)
                for t in along:
                    for fixed in (low, high):
                        contacts.insert(_box(left + t, bottom + fixed - 0.085, left + t + 0.17, bottom + fixed + 0.085))
                        if along[0] < t < along[-1]:
                            contacts.insert(_box(left + fixed - 0.085, bottom + t, left + fixed + 0.085, bottom + t + 0.17))
    part.region("mcon", contacts.not_interacting(db.Region(keep_out)))

    # emitters up to met2
    for cx in centres:
        for cy in centres:
            part.via(cx, cy, "met1", "met2", size=1.0)

    # Q2 loop, symmetric about Q1, tapped at the top centre for R1
    low, high = centres[0], centres[2]
    part.box("met2", low - 0.3, low - 0.3, high + 0.3, low + 0.3)
    part.box("met2", low - 0.3, high - 0.3, high + 0.3, high + 0.3)
    part.box("met2", low - 0.3, low - 0.3, low + 0.3, high + 0.3)
    part.box("met2", high - 0.3, low - 0.3, high + 0.3, high + 0.3)

    # ve1 out of the loop
    middle = centres[1]
    part.box("met2", middle - 0.25, middle, middle + 0.25, crossing_y + 0.25)
    part.box("met2", middle - 0.25, crossing_y - 0.25, dive_x + 0.25, crossing_y + 0.25)
    part.via(dive_x, crossing_y, "met1", "met2")
    part.box("met1", *jumper)
    part.via(rise_x, crossing_y, "met1", "met2")

    # V_CTAT filter capacitor: met3 bottom plate on VSS, met4 top plate on VCTAT
    plate_x1, plate_x2 = array_ring + 1.0, array_ring + 1.4 + CF_SIDE
    cap_x1, cap_y1 = plate_x1 + 0.2, 1.0
    cap_x2, cap_y2 = cap_x1 + CF_SIDE, cap_y1 + CF_SIDE
    part.box("met3", plate_x1, 0, plate_x2, cap_y2 + 0.2)
    mim_plates(part, cap_x1, cap_y1, cap_x2, cap_y2)

    # right-hand pad column
    edge = plate_x2 + 1.2
    column = edge - PAD / 2

    # VSS along the bottom: array ring, bottom plate and two pads
    part.box("met2", 0.2, 0.1, edge, 0.7)
    part.cuts("via2", plate_x1 + 0.3, 0.2, plate_x2 - 0.3, 0.6, 0.2, 0.2)
    for x in (2.0, 6.0, 10.0, 14.0, 18.0):
        part.via(x, RING / 2, "met1", "met2", size=RING)
    part.box("met2", edge - PAD, 0.1, edge, 5.3)
    pins["VSS"] += [part.pad(column, 0.4), part.pad(column, 5.0)]

    # ve1 up the gap beside the capacitor and along its top
    ve1_y = cap_y2 + 0.2 + 0.65
    riser_x = array_ring + 0.45
    part.box("met2", rise_x, crossing_y - 0.25, riser_x + 0.25, crossing_y + 0.25)
    part.box("met2", riser_x - 0.25, crossing_y - 0.25, riser_x + 0.25, ve1_y + 0.25)
    part.box("met2", riser_x - 0.25, ve1_y - 0.25, edge, ve1_y + 0.25)
    part.box("met2", edge - PAD, 12.0, edge, ve1_y + 0.25)
    pins["ve1"] += [part.pad(column, ve1_y), part.pad(column, 12.3)]

    # resistor ring: xrf low and to the right, R1 above it
    ring_y1 = ve1_y + 0.65
    inset = RING + MARGIN + RES_IMPLANT
    strip_x2 = inset + R1_L + 2 * END
    ring_x2 = strip_x2 + inset
    rf_x = strip_x2 - RF_L - 2 * END
    rf_y = ring_y1 + inset
    r1_y = rf_y + 3 * RF_PITCH + RF_W + 1.3
    ring_y2 = r1_y + 5 * R1_PITCH + R1_W + inset
    part.ring(0, ring_y1, ring_x2, ring_y2)
    part.box("met1", 0, array_ring - RING, 3.0, ring_y1 + RING)

    # xrf: four 25 um strips in series, ve1 at the bottom right, VCTAT at the top right
    #   s3 ---- VCTAT
    #   s2 --+
    #   s1 --+
    #   s0 ---- ve1
    ends = [resistor(part, rf_x, rf_y + k * RF_PITCH, RF_W, RF_L) for k in range(4)]
    resistor_implants(part, rf_x, rf_y, strip_x2, rf_y + 3 * RF_PITCH + RF_W)
    for k, side in ((0, 0), (1, 1), (2, 0)):
        left = rf_x if side == 0 else strip_x2 - END
        part.box("li", left, rf_y + k * RF_PITCH, left + END, rf_y + (k + 1) * RF_PITCH + RF_W)
    ve1_end, vctat_end = ends[0][1], ends[3][1]
    part.via(*ve1_end, "met1", "met2", size=RF_W)
    part.box("met2", ve1_end[0] - 0.25, ve1_y, ve1_end[0] + 0.25, ve1_end[1] + RF_W / 2)
    part.via(*vctat_end, "met1", "met2", size=RF_W)
    part.box("met2", vctat_end[0] - 0.25, vctat_end[1] - 0.3, edge, vctat_end[1] + 0.3)

    # VCTAT down to the top plate: met3 island and a met4 tab clear of the bottom plate
    island_x1, island_x2 = ring_x2 + 0.55, ring_x2 + 2.15
    island = (island_x1, vctat_end[1] - 0.9, island_x2, vctat_end[1] + 0.9)
    part.box("met3", *island)
    part.cuts("via2", island_x1 + 0.15, vctat_end[1] - 0.2, island_x2 - 0.15, vctat_end[1] + 0.2, 0.2, 0.2)
    part.cuts("via3", island_x1 + 0.15, island[1] + 0.15, island_x2 - 0.15, island[3] - 0.15, 0.2, 0.2)
    part.box("met4", island_x1, cap_y2 - 0.5, island_x2, island[3])
    pins["VCTAT"].append(part.pad(column, vctat_end[1]))

    # R1: four segments between dummies, vr and ve2 both at the left end
    #   D  ---- VSS
    #   a  ---- vr
    #   b  --+
    #   c  --+
    #   d  ---- ve2
    #   D  ---- VSS
    strips = [resistor(part, inset, r1_y + k * R1_PITCH, R1_W, R1_L) for k in range(6)]
    resistor_implants(part, inset, r1_y, strip_x2, r1_y + 5 * R1_PITCH + R1_W)
    for k, side in ((1, 1), (2, 0), (3, 1)):
        left = inset if side == 0 else strip_x2 - END
        part.box("li", left, r1_y + k * R1_PITCH, left + END, r1_y + (k + 1) * R1_PITCH + R1_W)

    # dummies tied to the ring at both ends
    for k in (0, 5):
        y = r1_y + k * R1_PITCH
        part.box("met1", RING / 2, y, inset + END, y + R1_W)
        part.box("met1", strip_x2 - END, y, ring_x2 - RING / 2, y + R1_W)

    # ve2 from the top of the Q2 loop to segment d
    ve2_end = strips[1][0]
    part.box("met2", middle - 0.3, high, middle + 0.3, ve2_end[1] + 0.3)
    part.box("met2", ve2_end[0] - 0.3, ve2_end[1] - 0.3, middle + 0.3, ve2_end[1] + 0.3)
    part.via(*ve2_end, "met1", "met2", size=1.0)
    pins["ve2"] = [(snap(part.x0 + ve2_end[0]), snap(part.y0 + ve2_end[1]))]

    # vr from segment a across to the pads
    vr_end = strips[4][0]
    part.via(*vr_end, "met1", "met2", size=1.0)
    part.box("met2", vr_end[0] - 0.3, vr_end[1] - 0.3, edge, vr_end[1] + 0.3)
    vr_low = strips[1][0][1] + 0.3
    part.box("met2", edge - PAD, vr_low - 0.3, edge, vr_end[1] + 0.3)
    pins["vr"] += [part.pad(column, vr_end[1]), part.pad(column, vr_low)]

    # VSS from the resistor ring
    side_x = ring_x2 - RING / 2
    tap_y = (vctat_end[1] + vr_low) / 2
    part.via(side_x, tap_y, "met1", "met2", size=RING)
    part.box("met2", side_x - RING / 2, tap_y - 0.3, edge, tap_y + 0.3)
    corner_y = ring_y2 - RING / 2
    part.via(side_x, corner_y, "met1", "met2", size=RING)
    part.box("met2", side_x - RING / 2, ring_y2 - PAD, edge, ring_y2)
    pins["VSS"] += [part.pad(column, tap_y), part.pad(column, ring_y2 - PAD / 2)]

    bbox = (x0, y0, snap(x0 + skirt + edge), snap(y0 + skirt + ring_y2 + skirt))
    return pins, bbox
