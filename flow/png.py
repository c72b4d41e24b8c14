"""A picture of the routed ctrl for the README: make flow-png writes doc/ctrl_layout.png.

Run with $PYTHON_EXE (KLayout's module), after make flow.
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "ctrl" / "base" / "6_final.gds"


def main():
    png = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "doc" / "ctrl_layout.png"
    if not GDS.is_file():
        sys.exit(f"no routed ctrl at {GDS}; run make flow")
    view = lay.LayoutView()
    view.load_layout(str(GDS), 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 600, 600)


if __name__ == "__main__":
    main()
