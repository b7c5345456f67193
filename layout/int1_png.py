# ----------------------------------------------------------------------------
# int1_png.py  Picture of the int1 layout for the datasheet
# ----------------------------------------------------------------------------
# Run with $PYTHON_EXE layout/int1_png.py IN.gds OUT.png.
import os
import sys

import klayout.db as db
import klayout.lay as lay

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                          "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
view.load_layer_props(PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

# thin outlines only, so that the picture stays small
view.save_image_with_options(sys.argv[2], 1200, 360, 0, 0, 0, db.DBox(), False)
