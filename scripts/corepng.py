import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# The core is drawn upright and 22 times taller than wide, so the picture turns it on its side and
# shows it in two halves, the devices and lower units above the upper units.
SOURCE = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds")
TARGET = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/core.png")
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SCALE = 12  # pixels per um
HIDDEN = {(235, 4), (93, 44), (94, 20), (95, 20), (125, 44)}

layout = db.Layout()
layout.read(str(SOURCE))
top = layout.top_cell()
box = top.dbbox()
half = box.height() / 2

turned = db.Layout()
turned.dbu = layout.dbu
sheet = turned.create_cell("sheet")
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if (info.layer, info.datatype) in HIDDEN:
        continue
    target = turned.layer(info)
    shapes = db.Region(top.begin_shapes_rec(index))
    lower = shapes & db.Region(db.Box(box.left * 1000, 0, box.right * 1000, half * 1000))
    upper = shapes & db.Region(db.Box(box.left * 1000, half * 1000, box.right * 1000, box.top * 1000))
    sheet.shapes(target).insert(lower.transformed(db.Trans(db.Trans.R270, db.Vector(0, int(2 * (box.width() + 4) * 1000)))))
    sheet.shapes(target).insert(upper.transformed(db.Trans(db.Trans.R270, db.Vector(int(-half * 1000), int((box.width() + 4) * 1000)))))
path = TARGET.with_suffix(".gds")
turned.write(str(path))

view = lay.LayoutView()
view.load_layout(str(path), True)
view.load_layer_props(str(PROPERTIES))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
extent = sheet.dbbox().enlarged(1, 1)
view.zoom_box(extent)
view.save_image_with_options(str(TARGET), int(extent.width() * SCALE), int(extent.height() * SCALE), 0, 0, 0, extent, False)
path.unlink()
print(f"{TARGET}: {extent.width():.0f} x {extent.height():.0f} um")
