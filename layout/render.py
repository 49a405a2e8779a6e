#!/usr/bin/env python3
# ==============================================================================
# render.py  picture of a GDS, turned on its side
# ==============================================================================
import sys
from pathlib import Path


def render(gds, png, width, height):
    import klayout.db as db
    import klayout.lay as lay

    # The ring is tall and narrow, so it is shown turned a quarter left.
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    view_cell = layout.create_cell("view")
    view_cell.insert(db.CellInstArray(top.cell_index(), db.Trans(db.Trans.R90, 0, 0)))
    turned = Path(png).with_suffix(".gds")
    layout.write(str(turned), db.SaveLayoutOptions())

    view = lay.LayoutView()
    view.load_layout(str(turned), True)
    view.select_cell(view_cell.cell_index(), 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")

    # Port labels are hidden, because at this scale they run into one another.
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), width, height)
    turned.unlink()


def main():
    if len(sys.argv) != 5:
        print("usage: render.py LAYOUT.gds PICTURE.png WIDTH HEIGHT", file=sys.stderr)
        return 2
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        width, height = int(sys.argv[3]), int(sys.argv[4])
    except ValueError:
        print("render: width and height are whole pixels", file=sys.stderr)
        return 2
    if not gds.is_file():
        print(f"render: no layout at {gds}", file=sys.stderr)
        return 1
    render(gds, png, width, height)
    return 0 if png.is_file() else 1


if __name__ == "__main__":
    sys.exit(main())
