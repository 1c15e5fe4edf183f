import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH, HEIGHT = 1600, 260


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    column = layout.top_cell()

    # turned on its side, with the periphery on the left, to suit a page
    shown = layout.create_cell("shown")
    shown.insert(db.CellInstArray(column.cell_index(), db.Trans(db.Trans.R270)))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = shown
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"), index, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    main(*sys.argv[1:3])
