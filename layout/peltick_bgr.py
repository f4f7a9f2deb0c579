"""peltick_bgr layout: the bipolar part, the PMOS sources and the OTA, placed and wired."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bgr_bipolar  # noqa: E402
import bgr_ota  # noqa: E402
import bgr_sources  # noqa: E402
from draw import Canvas  # noqa: E402

# floor plan
#
#                 c +-------------------------+
#                 h |  PMOS sources, cascodes,|
#                 a |  swap, bias, start-up   |
#   +-----------+ n +-------------------------+
#   | R1, xrf   | n |  OTA pair, choppers,    |
#   | PNPs  Cf  | e |  NMOS array             |
#   +-----------+ l |                         |
#                   |  Cc          zero R     |
#                   +-------------------------+
CHANNEL = 5.5          # between the bipolar part and the MOS parts
BIPOLAR_Y = 55.0       # puts its ve1 and vr pads level with the OTA inputs
GAP = 1.5              # between the OTA part's top edge and the sources part
WIRE = 0.4             # met4 track width
PAD = 0.6

# met4 tracks in the channel, from the bipolar part's right edge
TRACKS = {"ve1": 1.8, "vr": 2.7, "VSS": 3.6}

# ports and probed nets, labelled in the top cell
PORTS = ["VDD", "VSS", "PWRUP", "CHOP", "OTAOUT", "NGATE", "VCTAT", "IPTAT", "VGC"]
PROBED = ["vr", "ve2", "su"]
LABEL_LAYER = {"IPTAT": "met4"}


class Wiring:
    """Met2 stubs and met4 tracks in the channel, and straight met2 wires between facing pads."""

    def __init__(self, canvas):
        self.canvas = canvas

    def to_track(self, pad, track, layer="met2"):
        """A stub from a pad to a met4 track in the channel. Stubs are met2 where they leave a part's
        edge, so no met3 comes near a MIM; a pad set back from the edge takes met3 over the part."""
        x, y = pad
        half = 0.15 if layer == "met2" else WIRE / 2
        self.canvas.box(layer, min(x, track) - half, y - half, max(x, track) + half, y + half)
        self.canvas.stack(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2, "met2", layer)
        self.canvas.stack(track - PAD / 2, y - PAD / 2, track + PAD / 2, y + PAD / 2, layer, "met4")
        return y

    def track(self, x, ys):
        half = WIRE / 2
        self.canvas.box("met4", x - half, min(ys) - half, x + half, max(ys) + half)

    def straight(self, low, high):
        """A met2 wire between two pads on one vertical line."""
        (x1, y1), (x2, y2) = low, high
        if abs(x1 - x2) > 1e-6:
            raise ValueError(f"pads at x {x1} and {x2} are not aligned")
        self.canvas.box("met2", x1 - 0.15, min(y1, y2), x1 + 0.15, max(y1, y2))


def draw():
    canvas = Canvas("peltick_bgr")
    wiring = Wiring(canvas)

    bipolar, bipolar_box = bgr_bipolar.draw(canvas, 0.0, BIPOLAR_Y)
    left = bipolar_box[2] + CHANNEL
    ota, ota_box = bgr_ota.draw(canvas, left, 0.0)
    sources, sources_box = bgr_sources.draw(canvas, left, ota_box[3] + GAP)
    channel = {net: bipolar_box[2] + x for net, x in TRACKS.items()}

    # sources to OTA, straight down
    for net, points in ota.items():
        for low in points:
            above = [high for high in sources.get(net, []) if abs(high[0] - low[0]) < 1e-6]
            for high in above:
                wiring.straight(low, high)

    # bipolar part to the MOS parts through the channel
    for net, x in channel.items():
        layer = "met3" if net == "VSS" else "met2"
        ys = [wiring.to_track(bipolar[net][0], x)]
        ys += [wiring.to_track(part[net][0], x, layer) for part in (sources, ota)]
        wiring.track(x, ys)

    # port and probe labels on their pads
    for net in PORTS + PROBED:
        for pins in (bipolar, sources, ota):
            if net in pins:
                canvas.label(LABEL_LAYER.get(net, "met2"), net, *pins[net][0])
                break

    parts = {"PNPs, R1, filter": bipolar_box, "OTA": ota_box, "PMOS sources": sources_box}
    return canvas, parts


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: peltick_bgr.py OUTPUT.gds")
    out = Path(sys.argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    canvas, parts = draw()
    canvas.write(out)

    # part outlines for the layout picture
    lines = [f"{x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} {name}" for name, (x1, y1, x2, y2) in parts.items()]
    out.with_suffix(".parts").write_text("\n".join(lines) + "\n")
