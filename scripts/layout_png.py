"""Render a drawn cell's GDS to a small PNG for the docs, with the kit's layer colours."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800


def render(gds, png):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()
    height = max(200, int(WIDTH * box.height() / max(box.width(), 1e-9)))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, height)
    print(f"{png}: {box.width():.1f} x {box.height():.1f} um")


def main(argv):
    if len(argv) != 3:
        print("usage: layout_png.py CELL.gds CELL.png", file=sys.stderr)
        return 2
    render(argv[1], argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
