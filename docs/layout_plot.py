"""Layout pictures for the datasheet.

    $PYTHON_EXE docs/layout_plot.py opamp

Draws build/layout/BLOCK.gds (make layout) in the kit's KLayout colours, all levels, with the
ruler, and writes docs/BLOCK_layout.png. Run it with the Python that holds the klayout module.
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent


def main(blocks):
    colours = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    for block in blocks:
        gds = ROOT / "build/layout" / f"{block}.gds"
        png = ROOT / "docs" / f"{block}_layout.png"
        print(f"layout_plot: {gds.relative_to(ROOT)} -> {png.relative_to(ROOT)}")
        view = lay.LayoutView()
        view.load_layout(str(gds), True)
        view.load_layer_props(str(colours))
        view.max_hier()
        view.zoom_fit()
        view.save_image(str(png), 1000, 620)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or ["opamp"]))
