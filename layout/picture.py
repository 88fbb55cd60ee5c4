# ============================================================================
# picture.py               PNG of the drawn macro
# ============================================================================

# Writes doc/kisteer_active_layout.png from the GDS of make layout. Run with:
# klayout -zz -rd gds=build/layout/kisteer_active.gds
#         -rd png=doc/kisteer_active_layout.png -r layout/picture.py

import os
import klayout.db as db
import klayout.lay as lay

technology = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech")

# turned a quarter, so that the tall macro fills a wide picture
macro = db.Layout()
macro.read(gds)
top = macro.top_cell()
sheet = db.Layout()
sheet.dbu = macro.dbu
view_top = sheet.create_cell(top.name + "_view")
target = sheet.create_cell(top.name)
target.copy_tree(top)
view_top.insert(db.CellInstArray(target.cell_index(), db.Trans(db.Trans.R90, 0, 0)))
view_path = os.path.join("build", "layout", top.name + "_view.gds")
sheet.write(view_path)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(view_path, True)
view.load_layer_props(os.path.join(technology, "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 320)
