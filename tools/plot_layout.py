#!/usr/bin/env python3
"""Render a drawn cell's GDS to a PNG with the kit's layer colours (by default the core's, for the README)."""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent


def main(argv):
    gds = Path(argv[1]) if len(argv) > 1 else ROOT / "build/layout/ldo_core.gds"
    png = Path(argv[2]) if len(argv) > 2 else ROOT / "doc/ldo_core_layout.png"
    if not gds.is_file():
        print(f"plot_layout.py: {gds}: no such file (run make layout)", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 900, 760)
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
