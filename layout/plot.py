import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 900


def plot(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(5, 5)
    view.zoom_box(box)
    view.save_image(str(png), WIDTH, max(200, round(WIDTH * box.height() / box.width())))


# PNGs of the drawn cells from the built GDS, for the README
if __name__ == "__main__":
    if not LAYERS.is_file():
        sys.exit(f"no layer properties at {LAYERS}")
    for cell in sys.argv[1:] or ["vga_attenuator", "vga_input_stage"]:
        gds = ROOT / "build" / "gds" / f"{cell}.gds"
        if not gds.is_file():
            sys.exit(f"{gds} is missing; run make layout first")
        plot(gds, ROOT / "doc" / "img" / f"{cell}.png")
