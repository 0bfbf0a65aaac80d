"""Render a drawn block for the datasheet, in the kit's layer colours.

usage: $PYTHON_EXE doc/img/layout.py build/gds/CELL.gds doc/img/CELL.png [WIDTH HEIGHT]
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 900
HEIGHT = 440


def main(argv):
    if len(argv) not in (2, 4):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    gds, png = argv[:2]
    width, height = (int(argv[2]), int(argv[3])) if len(argv) == 4 else (WIDTH, HEIGHT)
    if not Path(gds).is_file():
        print(f"layout.py: no layout at {gds}", file=sys.stderr)
        return 1
    layers = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
