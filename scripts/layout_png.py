#!/usr/bin/env python3
"""Picture of a drawn layout for the docs: layout_png.py GDS PNG (run with KLayout's Python)."""

import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: layout_png.py GDS PNG")
    view = lay.LayoutView()
    view.load_layout(sys.argv[1], 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")

    # implants, wells and cut layers hide the rows at this scale
    shown = {(65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in shown
    view.zoom_fit()
    view.save_image(sys.argv[2], 1000, 900)


if __name__ == "__main__":
    main()
