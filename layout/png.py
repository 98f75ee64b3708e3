import os
import sys
from pathlib import Path

import klayout.lay as lay

# Makes doc/bgr_core_layout.png, the picture of the drawn core, from build/gds/bgr_core.gds.
ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "bgr_core.gds"
PNG = ROOT / "doc" / "bgr_core_layout.png"
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

if not GDS.is_file():
    sys.exit(f"{GDS.relative_to(ROOT)} is missing, run make gds first")
view = lay.LayoutView()
view.load_layout(str(GDS))
view.load_layer_props(str(LAYERS))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(str(PNG), 640, 540)
print(f"{PNG.relative_to(ROOT)}: {PNG.stat().st_size // 1024} kB")
