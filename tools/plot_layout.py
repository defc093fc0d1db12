import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"no layout at {args.gds}")
    layer_file = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(layer_file):
        sys.exit(f"no layer properties at {layer_file}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    view.load_layer_props(layer_file)
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)
    print(f"{args.png}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
