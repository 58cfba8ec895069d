"""Layout plot of a drawn block: docs/CELL_layout.png from build/layout/CELL.gds.

    $PYTHON_EXE docs/layout_plot.py cap_array

Needs the klayout module ($PYTHON_EXE has it). Shows metal2 to metal5, the MIM layer and the port
labels, each layer in its own colour.
"""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# Layers shown, bottom first: (layer, datatype, name, colour, KLayout stipple)
LAYERS = [
    (69, 20, "metal2", 0x109030, 0),
    (70, 20, "metal3", 0x3060D0, 5),
    (89, 44, "capm", 0xD09020, 9),
    (71, 20, "metal4", 0x9040C0, 1),
    (72, 20, "metal5", 0xD03030, 3),
]
LABELS = [(69, 5), (70, 5), (71, 5), (72, 5)]


def main():
    cell = sys.argv[1] if len(sys.argv) > 1 else "cap_array"
    gds = ROOT / "build/layout" / f"{cell}.gds"
    out = ROOT / "docs" / f"{cell}_layout.png"
    print(f"layout_plot: reading {gds}")

    # Load the layout
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.set_config("default-text-size", "6")
    index = view.load_layout(str(gds), True)
    view.max_hier()
    view.clear_layers()

    # Add the layers
    for layer, datatype, name, colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)
    for layer, datatype in LABELS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.frame_color = 0x000000
        props.fill_color = 0x000000
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)

    # Write the picture
    view.zoom_fit()
    box = view.box()
    view.zoom_box(box.enlarged(box.width() * 0.03, box.height() * 0.03))
    view.save_image(str(out), 900, 720)
    print(f"layout_plot: wrote {out}")


if __name__ == "__main__":
    main()
