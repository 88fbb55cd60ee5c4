# ============================================================================
# picture.py               PNG of the drawn core cells side by side
# ============================================================================

# Writes doc/kisteer_core_layout.png from the GDS of make layout. Run with:
# klayout -zz -rd cells="build/layout/cb_pairs.gds build/layout/steer_quad.gds"
#         -rd png=doc/kisteer_core_layout.png -r layout/picture.py

import os
import klayout.db as db
import klayout.lay as lay

technology = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech")

# both cells in one layout, 10 um apart
sheet = db.Layout()
sheet.dbu = 0.001
top = sheet.create_cell("kisteer_core_view")
offset = 0
for path in cells.split():
    part = db.Layout()
    part.read(path)
    source = part.top_cell()
    target = sheet.create_cell(source.name)
    target.copy_tree(source)
    box = target.bbox()
    top.insert(db.CellInstArray(target.cell_index(), db.Trans(offset - box.left, -box.bottom)))
    offset += box.width() + 10000

folder = os.path.dirname(png) or "."
view_path = os.path.join("build", "layout", "kisteer_core_view.gds")
sheet.write(view_path)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(view_path, True)
view.load_layer_props(os.path.join(technology, "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 1000, 420)
