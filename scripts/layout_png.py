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
    view.zoom_fit()
    view.save_image(sys.argv[2], 900, 420)


if __name__ == "__main__":
    main()
