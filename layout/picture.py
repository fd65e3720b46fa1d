import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 900


def main(gds, png, cell_name="core"):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    layout = view.cellview(0).layout()
    cell = layout.cell(cell_name)
    view.select_cell(cell.cell_index(), 0)
    view.max_hier()
    box = cell.dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    view.save_image(png, WIDTH, int(WIDTH * box.height() / box.width()))


if __name__ == "__main__":
    main(*sys.argv[1:])
