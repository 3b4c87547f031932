#!/usr/bin/env python3
"""Render a GDS top cell to a small PNG with the kit's layer colours (run with KLayout's Python, $PYTHON_EXE)."""
import argparse
import os
import sys
from pathlib import Path


def render(gds, png, width, height):
    import klayout.lay as lay

    if not Path(gds).is_file():
        raise SystemExit(f"plot_layout: no layout at {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    props = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not props.is_file():
        raise SystemExit(f"plot_layout: no layer properties at {props}")
    view.load_layer_props(str(props))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)
    if not Path(png).is_file() or Path(png).stat().st_size == 0:
        raise SystemExit(f"plot_layout: KLayout wrote no image to {png}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=700)
    args = parser.parse_args(argv)
    render(args.gds, args.png, args.width, args.height)


if __name__ == "__main__":
    sys.exit(main())
