# ---------------------------------------------------------------------------
# plot_layout.py   picture of the drawn core for the datasheet
# ---------------------------------------------------------------------------
# Run as: klayout -zz -r scripts/plot_layout.py
# It writes doc/layout.png from build/gds/picket_core.gds.

import os
from pathlib import Path

import pya

ROOT = Path(os.getcwd())
GDS = ROOT / "build/gds/picket_core.gds"
PNG = ROOT / "doc/layout.png"
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

if not GDS.is_file():
    raise SystemExit(f"{GDS} is missing; run make gds first")

view = pya.LayoutView()
view.load_layout(str(GDS), True)
view.load_layer_props(str(PROPERTIES))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(str(PNG), 560, 1200)
print(f"wrote {PNG}")
