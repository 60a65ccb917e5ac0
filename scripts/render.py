"""Render a GDS cell to a PNG picture for layout review."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# layer colours: (layer, datatype) -> fill colour
COLOURS = {
    (1, 0): 0x30c030,     # Activ
    (5, 0): 0xd02020,     # GatPoly
    (6, 0): 0x404040,     # Cont
    (8, 0): 0x2060ff,     # Metal1
    (10, 0): 0xc0a000,    # Metal2
    (19, 0): 0x602080,    # Via1
    (49, 0): 0xffffff,    # Via3
    (30, 0): 0xe04040,    # Metal3
    (29, 0): 0x202020,    # Via2
    (31, 0): 0x80ff80,    # NWell
    (32, 0): 0xff8040,    # nBuLay
    (36, 0): 0xff00ff,    # MIM
    (67, 0): 0x00c0c0,    # Metal5
    (126, 0): 0xa06020,   # TopMetal1
    (129, 0): 0x000000,   # Vmim
    (128, 0): 0xff2080,   # PolyRes
    (28, 0): 0x808080,    # SalBlock
    (111, 0): 0x8080ff,   # EXTBlock
    (50, 0): 0x806000,    # Metal4
    (66, 0): 0xffffff,    # Via4
    (133, 0): 0xffff00,   # TopVia2
    (134, 0): 0xff4040,   # TopMetal2
}


def render(gds, png, cell=None, width=1600):
    """Write one picture of a cell, every layer of COLOURS drawn."""
    view = lay.LayoutView()
    view.load_layout(gds, True)
    layout = view.cellview(0).layout()
    if cell:
        found = layout.cell(cell)
        if found is None:
            raise SystemExit(f"render: no cell {cell} in {gds}")
        view.select_cell(found.cell_index(), 0)
    view.clear_layers()
    for (layer, datatype), colour in COLOURS.items():
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)
    view.max_hier()

    # Frame the cell itself, so that the picture takes its aspect
    shown = layout.cell(view.active_cellview().cell_index)
    box = shown.dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, width, min(height, 4000))
    return png


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell")
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args(argv)
    render(args.gds, args.png, args.cell, args.width)
    print(f"render: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
