#!/usr/bin/env python3
# Layout snapshot as a PNG
import os
import pathlib
import sys

import klayout.lay as lay

LAYERS = {
    (31, 0): ("#c0c0c0", 2), (1, 0): ("#00a000", 0), (5, 0): ("#d00000", 0),
    (8, 0): ("#2060ff", 3), (10, 0): ("#e0a000", 3), (30, 0): ("#a000c0", 3),
}


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.clear_layers()
    for (layer, datatype), (color, dither) in LAYERS.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = int(color[1:], 16)
        props.frame_color = int(color[1:], 16)
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    pathlib.Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(png, 900, 520)
    print(f"snapshot: wrote {png}")


if __name__ == "__main__":
    main()
