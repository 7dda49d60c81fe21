# ---------------------------------------------------------------------------
# plot_frontend.py    generates doc/wetherm_frontend.png from the drawn GDS
# ---------------------------------------------------------------------------
"""Render the drawn front end for the README and the datasheet.

    python3 layout/wetherm_frontend.py build/layout/wetherm_frontend.gds
    $PYTHON_EXE scripts/plot_frontend.py

Runs with any Python that has the klayout module, or inside KLayout itself
(klayout -zz -r scripts/plot_frontend.py).
"""

import os
import sys
from pathlib import Path

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    import pya as db
    lay = db

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/wetherm_frontend.gds"
PNG = ROOT / "doc/wetherm_frontend.png"
LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# implant and marker layers hide the devices, so only these are shown
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44),
         (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)}

WIDTH, HEIGHT = 1100, 700

# ---------------------------------------------------------------------------
# Render
# ---------------------------------------------------------------------------

if not GDS.exists():
    sys.exit(f"{GDS} is missing: run layout/wetherm_frontend.py first")

view = lay.LayoutView()
view.load_layout(str(GDS), True)
view.load_layer_props(str(LAYER_PROPERTIES))
view.max_hier()

layout = view.cellview(0).layout()
for layer in view.each_layer():
    info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
    layer.visible = info is not None and (info.layer, info.datatype) in SHOWN

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
PNG.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(PNG), WIDTH, HEIGHT)
print(f"wrote {PNG} ({PNG.stat().st_size // 1024} kB)")
