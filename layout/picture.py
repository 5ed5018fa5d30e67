"""Makes doc/integrator1_layout.png from the GDS, with the PDK's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYERS = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.box()
    height = round(width * box.height() / box.width())
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    main(*(sys.argv[1:] or [ROOT / "build/gds/integrator1.gds", ROOT / "doc/integrator1_layout.png"]))
