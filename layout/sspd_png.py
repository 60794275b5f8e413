"""Writes the PNG of the drawn sspd from its GDS, in the kit's layer colours."""

import sys

import klayout.lay as lay

WIDTH_PX = 640


def main(gds, png, layer_properties):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layer_properties)
    view.max_hier()
    view.zoom_fit()

    # pixels follow the cell's aspect so that the image has no empty margin
    box = view.active_cellview().cell.dbbox()
    height_px = max(1, round(WIDTH_PX * box.height() / box.width()))
    view.save_image_with_options(png, WIDTH_PX, height_px, 1, 1, 0, box, False)


if __name__ == "__main__":
    main(*sys.argv[1:4])
