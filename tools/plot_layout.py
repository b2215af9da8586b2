#!/usr/bin/env python3
# ============================================================================
# plot_layout.py   PNG picture of a GDS with the kit's layer colours
# ============================================================================
"""Usage: plot_layout.py LAYOUT.gds PICTURE.png [--width PIXELS]"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Layers drawn, by GDS layer and datatype
SHOWN = {
    (64, 20),                       # nwell
    (65, 20),                       # diffusion
    (66, 20),                       # poly
    (67, 20),                       # li
    (68, 20), (69, 20), (70, 20),   # metal1 to metal3
    (71, 20),                       # metal4
    (89, 44),                       # MIM top plate
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)

    if not args.gds.is_file():
        sys.exit(f"plot_layout: no such GDS: {args.gds}")
    layer_file = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not layer_file.is_file():
        sys.exit(f"plot_layout: no layer properties at {layer_file}")

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(layer_file))
    view.max_hier()

    # hide what clutters the picture
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        source = (node.source_layer, node.source_datatype)
        if not node.has_children():
            node.visible = source in SHOWN
            view.set_layer_properties(iterator, node)
        iterator.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.zoom_box(box.enlarged(0.02 * box.width(), 0.02 * box.width()))
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.width, height)
    print(f"wrote {args.png} ({args.width} x {height} px, {args.png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
