#!/usr/bin/env python3
"""PNG of a drawn cell from its GDS, for the docs.

Usage: layout_plot.py GDS CELL PNG (run with $PYTHON_EXE, which has the klayout module)
"""

import sys

import klayout.db as db
import klayout.lay as lay

# SKY130 layer, datatype and fill colour, bottom up
LAYERS = [
    ((64, 20), "nwell", 0xC8E6C9),
    ((65, 20), "diff", 0x66BB6A),
    ((65, 44), "tap", 0x43A047),
    ((66, 20), "poly", 0xE53935),
    ((67, 20), "li1", 0x8E24AA),
    ((68, 20), "met1", 0x1E88E5),
    ((69, 20), "met2", 0xFB8C00),
    ((70, 20), "met3", 0x00ACC1),
    ((71, 20), "met4", 0x6D4C41),
]


def plot(gds, cell_name, png, width=1600):
    view = lay.LayoutView()
    index = view.load_layout(gds)
    layout = view.cellview(index).layout()
    cell = layout.cell(cell_name)
    if cell is None:
        raise SystemExit(f"no cell {cell_name} in {gds}")
    view.select_cell(cell.cell_index(), 0)
    view.clear_layers()
    for (number, datatype), name, colour in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{number}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    box = cell.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    plot(sys.argv[1], sys.argv[2], sys.argv[3])
