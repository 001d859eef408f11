"""PNG of a drawn cell, lying on its side, or of several leaves side by side, in the kit's layer colours."""

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def turned_column(layout, target, pieces):
    """A column is some 25 times taller than it is wide, so it is cut into pieces that lie on
    their sides one under the other, its bottom at the top left."""
    bounds = target.bbox()
    length = -(-bounds.height() // pieces)
    space = bounds.width() // 4
    turned = layout.create_cell(f"{target.name}_turned")
    for piece in range(pieces):
        low = bounds.bottom + piece * length
        cut = db.Box(bounds.left, low, bounds.right, min(low + length, bounds.top))
        part = layout.clip(target.cell_index(), cut)
        offset = db.Vector(-low, -piece * (bounds.width() + space))
        turned.insert(db.CellInstArray(part, db.Trans(db.Trans.R270, offset)))
    return turned


def side_by_side(layout, paths):
    """The top cell of each GDS, bottoms aligned, left to right with a gap between."""
    row = layout.create_cell("leaves")
    x = 0
    for path in paths:
        source = db.Layout()
        source.read(str(path))
        tops = source.top_cells()
        if len(tops) != 1:
            raise SystemExit(f"{path} has {len(tops)} top cells")
        copy = layout.create_cell(tops[0].name)
        copy.copy_tree(tops[0])
        bounds = copy.bbox()
        row.insert(db.CellInstArray(copy.cell_index(), db.Trans(db.Vector(x - bounds.left, -bounds.bottom))))
        x += bounds.width() + round(5 / layout.dbu)
    return row


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", help="one GDS with --cell, or several leaves with --beside")
    parser.add_argument("png")
    parser.add_argument("--cell", default="column")
    parser.add_argument("--pieces", type=int, default=2)
    parser.add_argument("--beside", action="store_true", help="the top cells of every GDS side by side")
    parser.add_argument("--width", type=int, default=1800, help="pixels across the picture")
    args = parser.parse_args()

    view = lay.LayoutView()
    if args.beside:
        layout = db.Layout()
        layout.dbu = 0.001
        shown = side_by_side(layout, args.gds)
        index = view.show_layout(layout, True)
        cellview = view.cellview(index)
    else:
        index = view.load_layout(args.gds[0])
        cellview = view.cellview(index)
        layout = cellview.layout()
        target = layout.cell(args.cell)
        if target is None:
            raise SystemExit(f"{args.gds[0]} holds no cell {args.cell}")
        shown = turned_column(layout, target, args.pieces)
    cellview.cell = shown

    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.exists():
        view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    box = shown.dbbox()
    height = max(60, round(args.width * box.height() / box.width() * 1.08))
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(args.png, args.width, height)
    print(f"{args.png}: {args.width} x {height} px, {Path(args.png).stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
