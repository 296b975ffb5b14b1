#!/usr/bin/env python3
"""Layout picture"""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit_layers import layer_properties  # noqa: E402

# front-end and marker layers are left out, so the wiring reads at this size
HIDDEN = {"Substrate", "pSD", "nSD", "ThickGateOx", "EXTBlock", "Cont", "Via1", "Via2", "Via3", "Via4",
          "TopVia1", "TopVia2", "Vmim", "PWell", "NWell"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layout")
    parser.add_argument("picture")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--height", type=int, default=1000)
    args = parser.parse_args()

    # load the layout with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.layout, True)
    view.load_layer_props(str(layer_properties()))
    view.max_hier()

    # hide the layers that only clutter the picture
    shown = 0
    for node in view.each_layer():
        name = node.name.split(".")[0].split(" ")[0]
        node.visible = name not in HIDDEN
        shown += node.visible
    view.zoom_fit()

    print(f"plot: {args.layout} with {shown} layers shown, {args.width} x {args.height} pixels")
    view.save_image(args.picture, args.width, args.height)
    print(f"plot: wrote {args.picture} ({Path(args.picture).stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
