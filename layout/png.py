"""A picture of the drawn vga_core for the README: make layout-png writes doc/vga_core_layout.png.

Run with $PYTHON_EXE (KLayout's module), after make layout.
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent


def main():
    gds = ROOT / "build" / "gds" / "vga_core.gds"
    png = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "doc" / "vga_core_layout.png"
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 1400, 700)


if __name__ == "__main__":
    main()
