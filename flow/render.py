#!/usr/bin/env python3
# ==============================================================================
# render.py  picture of the routed logic from its GDS
# ==============================================================================
import os
import sys
from pathlib import Path

# Routing and cell layers only, since fill and the well layers would hide the wires
SHOWN = {
    (68, 20): "met1", (69, 20): "met2", (70, 20): "met3", (71, 20): "met4", (72, 20): "met5",
    (67, 20): "li1", (66, 20): "poly",
}


def render(gds, png, width, layers):
    import klayout.db as db
    import klayout.lay as lay

    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    height = max(1, round(width * box.height() / box.width()))

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    if layers is not None:
        view.load_layer_props(str(layers))
    node = view.begin_layers()
    while not node.at_end():
        properties = node.current()
        properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
        view.set_layer_properties(node, properties)
        node.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main():
    if len(sys.argv) != 4:
        print("usage: render.py LAYOUT.gds PICTURE.png WIDTH", file=sys.stderr)
        return 2
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        width = int(sys.argv[3])
    except ValueError:
        print("render: the width is whole pixels", file=sys.stderr)
        return 2
    if not gds.is_file():
        print(f"render: no layout at {gds}", file=sys.stderr)
        return 1
    layers = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "sky130hd" / "sky130hd.lyp"
    render(gds, png, width, layers if layers.is_file() else None)
    return 0 if png.is_file() else 1


if __name__ == "__main__":
    sys.exit(main())
