import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer: fill colour, in the order drawn
LAYERS = {
    (64, 20): 0x9fc5e8,  # nwell
    (65, 20): 0x6aa84f,  # diffusion
    (66, 20): 0xcc0000,  # poly
    (67, 20): 0xa64d79,  # li
    (68, 20): 0x3d85c6,  # met1
    (69, 20): 0xe69138,  # met2
    (70, 20): 0x8e7cc3,  # met3
    (89, 44): 0x38761d,  # capm
    (71, 20): 0xbf9000,  # met4
    (72, 20): 0xe06666,  # met5
}


def main(gds, png, cell="dly_line", width=2400):
    layout = db.Layout()
    layout.read(gds)
    if not layout.has_cell(cell):
        raise SystemExit(f"{gds} has no cell {cell}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.clear_layers()
    for (number, datatype), colour in LAYERS.items():
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1
        view.insert_layer(view.end_layers(), properties)
    view.select_cell(layout.cell(cell).cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    box = layout.cell(cell).dbbox()
    height = max(200, int(width * box.height() / box.width()) + 40)
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot.py LAYOUT.gds OUT.png")
    main(*sys.argv[1:])
