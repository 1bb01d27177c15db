#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py  Generates the layout plots in doc/ with KLayout
# ----------------------------------------------------------------------------

import argparse
import os
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Implants, markers and fill blocks hide the wiring, so only these are shown
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0),
         (31, 0), (128, 0), (8, 25), (10, 25), (30, 25), (50, 25)}


def plot(gds, target, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), str(LAYERS), True)
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.zoom_fit()
    box = view.box()
    width = max(200, round(height * box.width() / box.height()))
    view.save_image(str(target), width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--to", type=Path, default=Path("doc"))
    parser.add_argument("--height", type=int, default=900)
    args = parser.parse_args()
    for gds in args.gds:
        target = args.to / f"{gds.stem}_layout.png"
        plot(gds, target, args.height)
        print(f"wrote {target} ({target.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
