#!/usr/bin/env python3
"""Column layout picture."""

import os
import sys
from pathlib import Path

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    sys.exit("the klayout module is missing: run this script with $PYTHON_EXE")

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build" / "gds" / "column.gds"
PICTURE = ROOT / "doc" / "column_layout.png"
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Draw the upper bitcells and the periphery at a readable scale, about 3 to 1 on its side
WIDTH = 560
HEIGHT = 1800

if not LAYOUT.exists():
    sys.exit(f"{LAYOUT.relative_to(ROOT)} is missing: run scripts/draw_column.py first")

# Load the layout with the kit's colours
view = lay.LayoutView()
view.load_layout(str(LAYOUT), True)
if LAYER_PROPERTIES.exists():
    view.load_layer_props(str(LAYER_PROPERTIES))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Frame the top of the column at the picture's aspect
box = view.cellview(0).cell.dbbox()
frame_height = box.width() * HEIGHT / WIDTH
view.zoom_box(db.DBox(box.left, box.top - frame_height, box.right, box.top))

# Save a small PNG
PICTURE.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(PICTURE), WIDTH, HEIGHT)
size = PICTURE.stat().st_size
print(f"wrote {PICTURE.relative_to(ROOT)}: {WIDTH} x {HEIGHT} pixels, {size // 1024} kB")
if size > 200 * 1024:
    sys.exit("the picture is over 200 kB")
