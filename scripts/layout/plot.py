# ------------------------------------------------------------------------------
# plot.py    PNG of a layout drawn with KLayout
# ------------------------------------------------------------------------------
"""Usage: plot.py GDS CELL PNG [x1 y1 x2 y2]; the optional window is in um."""

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour, dither pattern
LAYERS = [
    ((31, 0), 0x80c080, 1),    # NWell
    ((1, 0), 0x40a040, 0),     # Activ
    ((5, 0), 0xd04040, 0),     # GatPoly
    ((128, 0), 0xff8000, 0),   # PolyRes
    ((8, 0), 0x4060ff, 5),     # Metal1
    ((10, 0), 0xb040ff, 6),    # Metal2
    ((30, 0), 0x00b0b0, 7),    # Metal3
    ((50, 0), 0xc0c000, 8),    # Metal4
    ((67, 0), 0x808080, 9),    # Metal5
    ((36, 0), 0xff40a0, 1),    # MIM
    ((126, 0), 0xa05000, 10),  # TopMetal1
    ((134, 0), 0x602080, 11),  # TopMetal2
]
WIDTH_PX = 900


def main(gds, cell, png, *window):
    view = lay.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.set_config('text-visible', 'false')
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        sys.exit(f'{gds}: no cell {cell}')
    view.select_cell(top.cell_index(), index)
    view.clear_layers()
    for (layer, datatype), color, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f'{layer}/{datatype}@1'
        props.fill_color = color
        props.frame_color = color
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = db.DBox(*map(float, window)) if window else top.dbbox()
    height = round(WIDTH_PX * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, WIDTH_PX, height)


if __name__ == '__main__':
    main(*sys.argv[1:])
