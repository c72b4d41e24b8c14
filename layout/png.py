"""A picture of a layout for the README and the datasheet, drawn with the kit's layer colours.

python layout/png.py GDS PNG WIDTH HEIGHT   (with $PYTHON_EXE, which has KLayout's module)

make layout-png draws vga_core (doc/vga_core_layout.png), and make flow-png the routed
ctrl (doc/ctrl_layout.png).
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    gds, png, width, height = Path(argv[0]), Path(argv[1]), int(argv[2]), int(argv[3])
    if not gds.is_file():
        sys.exit(f"no layout at {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    main(sys.argv[1:])
