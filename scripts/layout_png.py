#!/usr/bin/env python3
# Layout pictures

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 900
HEIGHT = 420


def say(text):
    print(f"layout_png: {text}", flush=True)


def render(gds, layers, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)


def main(argv):
    parser = argparse.ArgumentParser(description="draw a GDS cell into a small PNG")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    args = parser.parse_args(argv[1:])

    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        print("Error: layout_png: PDK_ROOT is not set", file=sys.stderr)
        return 1
    layers = Path(pdk) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    for needed in (args.gds, layers):
        if not needed.is_file():
            print(f"Error: layout_png: {needed} is missing", file=sys.stderr)
            return 1

    # Refuse a GDS that holds no top cell
    layout = db.Layout()
    layout.read(str(args.gds))
    if layout.top_cell() is None:
        print(f"Error: layout_png: {args.gds} holds no cell", file=sys.stderr)
        return 1

    say(f"drawing {args.gds} into {args.png}")
    render(args.gds, layers, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
