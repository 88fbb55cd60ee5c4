# ============================================================================
# picture.py               PNG views of the drawn core cells
# ============================================================================

# Run with: klayout -zz -rd gds=FILE -rd png=FILE -r picture.py

import os
import klayout.db as db
import klayout.lay as lay

technology = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
properties = os.path.join(technology, "sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
