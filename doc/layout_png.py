# ----------------------------------------------------------------------------
# layout_png.py   Picture of the routed logic, KLayout in batch
# ----------------------------------------------------------------------------
# Run with the Python that carries the klayout module ($PYTHON_EXE):
#   $PYTHON_EXE doc/layout_png.py build/flow/run/results/asap7/doura_ctrl/base/6_final.gds \
#       doc/logic_layout.png
import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Metal layers of the ASAP7 GDS that the picture draws, lowest first, with
# their colours; fins, wells, implants and vias would hide the routing
METALS = [
    ("M1", (19, 0), "#808080"),
    ("M2", (20, 0), "#3060ff"),
    ("M3", (30, 0), "#20b040"),
    ("M4", (40, 0), "#e03030"),
    ("M5", (50, 0), "#f0a000"),
    ("M6", (60, 0), "#a040e0"),
    ("M7", (70, 0), "#20c0c0"),
]
PIXELS = 600


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    args = parser.parse_args()
    if not args.gds.exists():
        sys.exit(f"{args.gds} not found")

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(args.gds), False)
    view.max_hier()

    layout = view.cellview(0).layout()
    drawn = 0
    for name, (number, datatype), colour in METALS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@1"
        properties.name = name
        properties.fill_color = properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = 0
        properties.transparent = False
        view.insert_layer(view.end_layers(), properties)
        drawn += 1
    if drawn == 0:
        sys.exit("no metal layer of the picture was found in the layout")

    view.zoom_fit()
    box = view.box()
    height = round(PIXELS * box.height() / box.width())
    view.save_image_with_options(str(args.png), PIXELS, height, 0, 0, 0, db.DBox(), False)
    print(f"{args.png}: {PIXELS} x {height} pixels, {drawn} layers, "
          f"top cell {view.cellview(0).cell.name}")


if __name__ == "__main__":
    main()
