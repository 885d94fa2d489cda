# Layout picture of a drawn block
#
# Usage: $PYTHON_EXE layout/plot.py BLOCK
# Draws build/layout/BLOCK.gds into doc/plots/BLOCK_layout.png.

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "")
LYP = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: layout/plot.py BLOCK")
    block = sys.argv[1]
    gds = os.path.join(ROOT, "build", "layout", f"{block}.gds")
    png = os.path.join(ROOT, "doc", "plots", f"{block}_layout.png")
    if not PDK_ROOT:
        sys.exit("error: PDK_ROOT is not set, so the kit's layer properties can't be found")
    for path in (gds, LYP):
        if not os.path.exists(path):
            sys.exit(f"error: {path} is missing (run make gds first for the GDS)")
    print(f"reading {os.path.relpath(gds, ROOT)}")
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(LYP)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # size the picture to the block's aspect
    box = view.active_cellview().cell.dbbox()
    width = 480 if box.width() < 2 * box.height() else 960
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    size = os.path.getsize(png)
    if size > 200_000:
        sys.exit(f"error: {os.path.relpath(png, ROOT)} is {size} bytes, over 200 kB")
    print(f"wrote {os.path.relpath(png, ROOT)}, {width} by {height} pixels, {size // 1000} kB")


if __name__ == "__main__":
    main()
