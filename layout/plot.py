import sys

import klayout.db as db
import klayout.lay as lay

# gds layer, datatype, colour, stipple (klayout's dither pattern index)
LAYERS = [
    (31, 0, "#c8c8ff", 0),    # nwell
    (1, 0, "#3cb043", 0),     # active
    (5, 0, "#d62728", 0),     # gate poly
    (8, 0, "#1f77b4", 5),     # metal1
    (10, 0, "#9467bd", 9),    # metal2
    (30, 0, "#ff7f0e", 9),    # metal3
    (50, 0, "#17becf", 5),    # metal4
    (67, 0, "#7f7f7f", 9),    # metal5
]


def main():
    gds, cell, png = sys.argv[1:4]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    view.load_layout(gds, True)
    view.active_cellview().set_cell_name(cell)
    view.clear_layers()
    for layer, datatype, colour, stipple in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = 1000
    width = int(height * box.width() / box.height())
    view.save_image_with_options(png, width, height, 0, 1, 0, box, False)


if __name__ == "__main__":
    main()
