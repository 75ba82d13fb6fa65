# ============================================================================
# plot.py  picture of the drawn column for the datasheet
# ============================================================================
#
# $PYTHON_EXE layout/plot.py   writes doc/plots/cb_column.png from the GDS

import os

import klayout.lay as lay

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout("build/layout/cb_column.gds")
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image("doc/plots/cb_column.png", 300, 1500)
