#!/usr/bin/env python3
"""PNG of a GDS with the kit's layer colours (KLayout's Python module, under $PYTHON_EXE)."""

import argparse
import os
import pathlib
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args()

    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not pathlib.Path(args.gds).is_file() or not kit.is_file():
        print(f"layout_plot.py: missing {args.gds if not pathlib.Path(args.gds).is_file() else kit}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(kit))
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = max(1, round(args.width * box.height() / box.width()))
    view.resize(args.width, height)
    view.zoom_box(box)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(args.png, args.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
