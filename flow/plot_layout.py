"""Renders the routed logic from the flow's GDS into a small PNG (KLayout)."""
import os
import sys

import klayout.lay as lay

SIZE = 600

# asap7 GDS layers of the routing and the power grid, drawn bottom up
METALS = [
    ("M2", 20, "#4878d0"),
    ("M3", 30, "#ee854a"),
    ("M4", 40, "#6acc64"),
    ("M5", 50, "#d65f5f"),
    ("M6", 60, "#956cb4"),
    ("M7", 70, "#8c613c"),
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    view.clear_layers()
    for name, layer, colour in METALS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/0@{index + 1}"
        node.name = name
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = 0
        node.width = 0
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, SIZE, SIZE)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        sys.exit(f"plot_layout: no image written to {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
