# ==============================================================================
#  layout_png.py
#  Draws the routed control logic with KLayout
# ==============================================================================
"""Usage: $PYTHON_EXE flow/layout_png.py GDS PNG

Runs under the Python that carries the klayout module. The layer colours come
from the kit's layer properties in the flow's platform folder."""

import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

PIXELS = 600

# routing metals drawn, everything under them hidden
METALS = {"M1": 0xb0b0b0, "M2": 0x3060d0, "M3": 0xd03030, "M4": 0x30a040, "M5": 0xe09020, "M6": 0x9040c0}


def draw(gds, png, properties):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()

    for layer in view.each_layer():
        words = layer.name.split()
        metal = words[3] if len(words) == 5 and words[1:3] == ["/", "0"] and words[4] == "drawing" else None
        if metal in METALS:
            layer.visible = True
            layer.fill_color = layer.frame_color = METALS[metal]
            layer.dither_pattern = 1
        else:
            layer.visible = False

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), PIXELS, PIXELS)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    gds, png = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    properties = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    for path in (gds, properties):
        if not path.is_file():
            sys.exit(f"layout_png: {path} is missing")
    layout = db.Layout()
    layout.read(str(gds))
    if layout.top_cell() is None:
        sys.exit(f"layout_png: {gds} has no top cell")
    draw(gds, png, properties)
    print(f"{png}: {layout.top_cell().name}, {layout.top_cell().dbbox().width():.2f} x {layout.top_cell().dbbox().height():.2f} um")


if __name__ == "__main__":
    main()
