"""Renders build/gds/ladder_core.gds into doc/plots/ladder_core.png with the kit's layer colours."""

import os
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/gds/ladder_core.gds"
PNG = ROOT / "doc/plots/ladder_core.png"
WIDTH = 1000

view = pya.LayoutView()
view.load_layout(str(GDS), True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = max(200, round(WIDTH * box.height() / box.width()))
view.save_image(str(PNG), WIDTH, height)
print(f"ladder_core: {PNG.relative_to(ROOT)}, {box.width():.0f} um x {box.height():.0f} um")
