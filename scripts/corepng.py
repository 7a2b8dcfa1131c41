import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from layout.core import ORDER  # noqa: E402

# The core is 25 times taller than wide, so the picture shows it upright in pieces, left to right: the
# devices, then the capacitor array from the bottom up, four units a piece, each unit named beside it.
SOURCE = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds")
TARGET = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/core.png")
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SCALE = 9  # pixels per um
HIDDEN = {(235, 4), (93, 44), (94, 20), (95, 20), (125, 44)}
CAPM = (89, 44)
LABEL = (1000, 0)
PER_PIECE = 4
NAMES = {"A": "L C_C", "B": "S C_C", "C": "L C_H", "D": "S C_H", "E": "vth_s", "dummy": "dummy"}

layout = db.Layout()
layout.read(str(SOURCE))
top = layout.top_cell()
box = top.dbbox()
units = sorted((shape.bbox().to_dtype(layout.dbu) for shape in top.shapes(layout.layer(*CAPM)).each()),
               key=lambda unit: unit.bottom)
names = ["dummy"] + list(ORDER) + ["dummy"]
assert len(units) == len(names), f"{len(units)} units drawn, {len(names)} in the order"

# PIECES
middles = [(lower.top + upper.bottom) / 2 for lower, upper in zip(units, units[1:])]
cuts = [box.bottom, units[0].bottom - 1.2]
cuts += [middles[index] for index in range(PER_PIECE - 1, len(middles), PER_PIECE)] + [box.top]
pitch = box.width() + 9.0

sheet_layout = db.Layout()
sheet_layout.dbu = layout.dbu
sheet = sheet_layout.create_cell("sheet")
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if (info.layer, info.datatype) in HIDDEN:
        continue
    target = sheet_layout.layer(info)
    shapes = db.Region(top.begin_shapes_rec(index))
    for piece, (low, high) in enumerate(zip(cuts, cuts[1:])):
        window = db.Region(db.DBox(box.left, low, box.right, high).to_itype(layout.dbu))
        shift = db.DTrans(db.DVector(piece * pitch, -low)).to_itype(layout.dbu)
        sheet.shapes(target).insert((shapes & window).transformed(shift))

# UNIT NAMES
text = db.TextGenerator.default_generator()
label = sheet_layout.layer(*LABEL)
for unit, name in zip(units, names):
    piece = max(index for index, cut in enumerate(cuts[:-1]) if unit.bottom >= cut)
    glyphs = text.text(NAMES[name], sheet_layout.dbu, 1.6)
    place = db.DVector(piece * pitch + box.width() + 0.6, unit.center().y - cuts[piece] - 0.8)
    sheet.shapes(label).insert(glyphs.transformed(db.DTrans(place).to_itype(sheet_layout.dbu)))

path = TARGET.with_suffix(".gds")
sheet_layout.write(str(path))

# PICTURE
view = lay.LayoutView()
view.load_layout(str(path), True)
view.load_layer_props(str(PROPERTIES))
names_layer = lay.LayerPropertiesNode()
names_layer.source = f"{LABEL[0]}/{LABEL[1]}@1"
names_layer.fill_color = 0x000000
names_layer.frame_color = 0x000000
names_layer.dither_pattern = 0
view.insert_layer(view.end_layers(), names_layer)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
extent = sheet.dbbox().enlarged(1, 1)
view.zoom_box(extent)
view.save_image_with_options(str(TARGET), int(extent.width() * SCALE), int(extent.height() * SCALE), 0, 0, 0, extent, False)
path.unlink()
print(f"{TARGET}: {extent.width():.0f} x {extent.height():.0f} um")
