#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_layout.py   Picture of a drawn block for the datasheet
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# (layer, datatype): fill colour, drawn in this order
LAYERS = {
    (64, 20): 0xC8E6C9,   # nwell
    (65, 20): 0x66BB6A,   # diffusion
    (66, 20): 0xE53935,   # poly
    (67, 20): 0xAB47BC,   # li
    (68, 20): 0x42A5F5,   # metal1
    (69, 20): 0xEC407A,   # metal2
    (70, 20): 0x26C6DA,   # metal3
    (71, 20): 0xFFA726,   # metal4
    (89, 44): 0x8D6E63,   # MIM top plate
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout/crila_core.gds")
    parser.add_argument("--cell", default="crila_core")
    parser.add_argument("--out", default="doc/crila_core_layout.png")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()

    if not Path(args.gds).is_file():
        sys.exit(f"error: no layout at {args.gds}; run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, False)
    layout = view.cellview(index).layout()
    cell = layout.cell(args.cell)
    if cell is None:
        sys.exit(f"error: no cell {args.cell} in {args.gds}")
    view.select_cell(cell.cell_index(), index)

    # only the layers above, flat
    view.clear_layers()
    for (number, datatype), colour in LAYERS.items():
        if layout.find_layer(number, datatype) is None:
            continue
        props = lay.LayerProperties()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    box = cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(args.out, args.width, height)
    print(f"{args.out}: {args.width} x {height} px, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
