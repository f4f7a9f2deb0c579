"""Renders a GDS to a small PNG with the kit's layer colours, a scale bar and the part outlines (make layout-plot)."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# layers worth seeing at block scale
SHOWN = {"64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44", "66/13"}
SCALE_BAR_UM = 20.0


def read_parts(path):
    """Lines of 'x1 y1 x2 y2 name' in um, as the layout script writes them."""
    parts = []
    with open(path) as lines:
        for number, line in enumerate(lines, 1):
            fields = line.split(maxsplit=4)
            if len(fields) != 5:
                raise ValueError(f"{path}:{number}: expected 'x1 y1 x2 y2 name'")
            parts.append((fields[4].strip(), db.DBox(*(float(value) for value in fields[:4]))))
    if not parts:
        raise ValueError(f"{path} lists no parts")
    return parts


def annotate(view, parts, bounds):
    for name, box in parts:
        outline = lay.Annotation()
        outline.p1, outline.p2 = box.p1, box.p2
        outline.outline = lay.Annotation.OutlineBox
        outline.style = lay.Annotation.StyleLine
        outline.fmt = outline.fmt_x = outline.fmt_y = ""
        view.insert_annotation(outline)

        # a title right of a part that reaches the layout's right edge, otherwise above it
        title = lay.Annotation()
        if box.right > bounds.right - 5.0:
            title.p1 = title.p2 = db.DPoint(box.right + 1.5, box.top - 3.0)
        else:
            title.p1 = title.p2 = db.DPoint(box.left, box.top + 1.5)
        title.style = lay.Annotation.StyleLine
        title.fmt = name
        title.xlabel_xalign = lay.Annotation.AlignLeft
        view.insert_annotation(title)

    # scale bar under the bottom left corner
    bar = lay.Annotation()
    y = bounds.bottom - 4.0
    bar.p1, bar.p2 = db.DPoint(bounds.left, y), db.DPoint(bounds.left + SCALE_BAR_UM, y)
    bar.style = lay.Annotation.StyleRuler
    bar.fmt = f"{SCALE_BAR_UM:g} um"
    view.insert_annotation(bar)


def main(gds, png, parts_path=None, width=1200, height=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = f"{node.source_layer}/{node.source_datatype}" in SHOWN
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("ruler-color", "#000000")
    view.set_config("text-visible", "false")

    bounds = view.active_cellview().layout().top_cell().dbbox()
    if parts_path:
        annotate(view, read_parts(parts_path), bounds)
    view.zoom_box(db.DBox(bounds.left - 6.0, bounds.bottom - 8.0, bounds.right + 36.0, bounds.top + 6.0))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot.py LAYOUT.gds PICTURE.png [PARTS]")
    main(*sys.argv[1:])
