#!/usr/bin/env python3
# ============================================================================
# plot_layout.py   PNG picture of drawn blocks side by side
# ============================================================================
"""Usage: plot_layout.py LAYOUT.gds [LAYOUT.gds ...] PICTURE.png [--width PIXELS]

The blocks stand left to right in the order given, bottom-aligned, with the
kit's layer colours."""

import argparse
import os
import sys
import tempfile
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


def side_by_side(layouts, gap, scratch):
    """One GDS holding every block's top cell in a row, written to scratch."""
    row = db.Layout()
    top = row.create_cell("blocks")
    x = 0.0
    for path in layouts:
        block = db.Layout()
        block.read(str(path))
        if block.dbu != row.dbu:
            sys.exit(f"plot_layout: {path} has a database unit of {block.dbu}, not {row.dbu}")
        cell = row.create_cell(block.top_cell().name)
        cell.copy_tree(block.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + gap
    row.write(str(scratch))
    return scratch


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", type=Path, nargs="+", metavar="LAYOUT.gds ... PICTURE.png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--gap", type=float, default=20.0, help="space between blocks in um")
    args = parser.parse_args(argv)
    if len(args.files) < 2 or args.files[-1].suffix != ".png":
        sys.exit("plot_layout: give one or more GDS files and then the PNG to write")
    *layouts, args.png = args.files

    for path in layouts:
        if not path.is_file():
            sys.exit(f"plot_layout: no such GDS: {path}")
    layer_file = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not layer_file.is_file():
        sys.exit(f"plot_layout: no layer properties at {layer_file}")

    scratch = tempfile.TemporaryDirectory()
    view = lay.LayoutView()
    view.load_layout(str(side_by_side(layouts, args.gap, Path(scratch.name) / "blocks.gds")), True)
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
    scratch.cleanup()
    print(f"wrote {args.png} ({args.width} x {height} px, {args.png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
