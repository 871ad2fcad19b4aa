"""Draw a small PNG of a cell's GDS with KLayout's Python module, in the kit's layer colours.

    $PYTHON_EXE doc/layout_png.py build/gds/CELL.gds doc/CELL_layout.png [--width 700] [--box X1,Y1,X2,Y2]

The top cell is shown whole (or the box, in um), all hierarchy levels, with the layer properties
of $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp; fill and marker layers are hidden so
the devices and wires read. Writes the PNG only.
"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown (GDS layer/datatype): NWell, Activ, GatPoly, Metal1-5 and Via1-4 drawing, and the
# metals' text (datatype 25). Everything else in the kit's properties file stays hidden.
SHOWN = {
    (31, 0), (1, 0), (5, 0),
    (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0),
    (8, 25), (10, 25), (30, 25), (50, 25), (67, 25),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=700, help="image width in pixels")
    parser.add_argument("--box", help="region X1,Y1,X2,Y2 in um (default: the whole top cell)")
    args = parser.parse_args(argv)

    lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(lyp):
        sys.exit(f"no layer properties at {lyp}: set PDK_ROOT")
    if not os.path.isfile(args.gds):
        sys.exit(f"no GDS at {args.gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(it, props)
        it.next()

    top = view.active_cellview().layout().top_cell()
    box = top.dbbox()
    if args.box:
        x1, y1, x2, y2 = (float(v) for v in args.box.split(","))
        box = db.DBox(x1, y1, x2, y2)
    # a margin for the labels that stand past the east edge
    shown = box.enlarged(box.width() * 0.06, box.height() * 0.02)
    view.zoom_box(shown)
    height = max(1, round(args.width * shown.height() / shown.width()))
    view.save_image(args.png, args.width, height)
    print(f"{args.png}: {top.name}, {box.width():.1f} x {box.height():.1f} um, {args.width} x {height} px")


if __name__ == "__main__":
    main()
