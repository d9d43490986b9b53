import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "vmps_steer.gds"
PNG = ROOT / "doc" / "vmps_steer.png"
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

view = lay.LayoutView()
view.load_layout(str(GDS))
view.load_layer_props(str(PROPERTIES))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(str(PNG), 1600, 400)
print(f"wrote {PNG.relative_to(ROOT)}, {PNG.stat().st_size // 1024} kB")
