# Ring core layout picture

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "ringcore.gds")
PNG = os.path.join(ROOT, "doc", "plots", "ringcore_layout.png")
PDK_ROOT = os.environ.get("PDK_ROOT", "")
LYP = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def main():
    if not PDK_ROOT:
        sys.exit("error: PDK_ROOT is not set, so the kit's layer properties can't be found")
    for path in (GDS, LYP):
        if not os.path.exists(path):
            sys.exit(f"error: {path} is missing (run layout/ringcore.py first for the GDS)")
    print(f"reading {os.path.relpath(GDS, ROOT)}")
    view = lay.LayoutView()
    view.load_layout(GDS, False)
    view.load_layer_props(LYP)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # size the picture to the block's aspect
    box = view.active_cellview().cell.dbbox()
    width = 480
    height = int(width * box.height() / box.width())
    view.save_image(PNG, width, height)
    size = os.path.getsize(PNG)
    if size > 200_000:
        sys.exit(f"error: {os.path.relpath(PNG, ROOT)} is {size} bytes, over 200 kB")
    print(f"wrote {os.path.relpath(PNG, ROOT)}, {width} by {height} pixels, {size // 1000} kB")


if __name__ == "__main__":
    main()
