#!/usr/bin/env python3
"""Layout plots"""

import argparse
import os
import sys

import klayout.db as db  # noqa: F401  (loads the layout readers)
import klayout.lay as lay

# Drawing layers and their colours
LAYERS = {
    (64, 20): (0x80c080, 1),  # nwell
    (65, 20): (0x40a040, 0),  # diff
    (65, 44): (0x206020, 0),  # tap
    (66, 20): (0xd03030, 0),  # poly
    (67, 20): (0x8040c0, 1),  # li
    (68, 20): (0x3060e0, 2),  # met1
    (69, 20): (0xe08020, 3),  # met2
    (70, 20): (0x20c0c0, 4),  # met3
}


def plot(gds, cell, width, target):
    """Render one cell of a GDS file to a PNG of the given width."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    if not layout.has_cell(cell):
        raise ValueError(f"{gds} holds no cell {cell}")
    view.select_cell(layout.cell(cell).cell_index(), index)
    view.clear_layers()
    for (layer, datatype), (colour, pattern) in LAYERS.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        props.width = 0
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.cell(cell).dbbox()
    view.save_image(target, width, int(width * box.height() / box.width()))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--layout", default="build/layout", help="folder of the GDS files")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)
    for cell, width in (("vicsa_slice", 500), ("vicsa_sa", 700)):
        gds = os.path.join(args.layout, f"{cell}.gds")
        target = os.path.join(args.out, f"{cell}_layout.png")
        print(f"plot_layout: {gds} -> {target}")
        try:
            plot(gds, cell, width, target)
        except (OSError, RuntimeError, ValueError) as error:
            print(f"plot_layout: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
