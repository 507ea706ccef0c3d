#!/usr/bin/env python3
# Numira layout plots
import os
import sys
from pathlib import Path

try:
    import klayout.lay as lay
except ImportError:
    raise SystemExit("plot_layout: the klayout module is missing; run with $PYTHON_EXE")

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["numira_pfd", "numira_cp"]
WIDTH = 900
HEIGHT = 600


def draw(cell, layers):
    gds = ROOT / "build/layout" / f"{cell}.gds"
    png = ROOT / "doc/img" / f"{cell}_layout.png"
    if not gds.exists():
        raise SystemExit(f"plot_layout: {gds} is missing; run make layout first")

    # Show every level of the hierarchy on a white page
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)
    print(f"plot_layout: wrote {png.relative_to(ROOT)}")


def main():
    layers = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    for cell in sys.argv[1:] or CELLS:
        draw(cell, layers)


if __name__ == "__main__":
    main()
