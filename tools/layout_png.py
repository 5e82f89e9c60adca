import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def render(gds, png, layer_properties, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.load_layer_props(layer_properties)
    view.max_hier()
    view.zoom_fit()

    layout = view.cellview(index).layout()
    box = layout.top_cell().dbbox()
    if box.empty():
        raise ValueError(f"{gds}: top cell is empty")
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render drawn blocks' GDS files as PNG pictures.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--out", required=True, help="folder for BLOCK.png")
    parser.add_argument("--width", type=int, default=600)
    args = parser.parse_args(argv)

    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    layer_properties = os.path.join(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(layer_properties):
        print(f"layout_png: no layer properties at {layer_properties}", file=sys.stderr)
        return 1

    os.makedirs(args.out, exist_ok=True)
    for gds in args.gds:
        if not os.path.isfile(gds):
            print(f"layout_png: {gds} does not exist", file=sys.stderr)
            return 1
        name = os.path.splitext(os.path.basename(gds))[0]
        render(gds, os.path.join(args.out, f"layout_{name}.png"), layer_properties, args.width)
    return 0


if __name__ == "__main__":
    sys.exit(main())
