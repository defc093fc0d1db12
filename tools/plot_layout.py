import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

GAP_UM = 10.0


def side_by_side(paths):
    """One layout with each drawn leaf placed to the right of the one before, bottoms aligned."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("leaves")
    x = 0.0
    for path in paths:
        if not os.path.isfile(path):
            sys.exit(f"no layout at {path}")
        source = db.Layout()
        source.read(path)
        tops = source.top_cells()
        if len(tops) != 1:
            sys.exit(f"{path} has {len(tops)} top cells, not one")
        leaf = layout.create_cell(tops[0].name)
        leaf.copy_tree(tops[0])
        box = leaf.dbbox()
        top.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    return layout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--out", required=True)
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    layer_file = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(layer_file):
        sys.exit(f"no layer properties at {layer_file}")

    layout = side_by_side(args.gds)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.show_layout(layout, False)
    view.load_layer_props(layer_file)
    view.max_hier()
    view.zoom_fit()

    box = layout.top_cells()[0].dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.out, args.width, height)
    print(f"{args.out}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
