# ============================================================================
# plot.py  pictures of the drawn cells for the datasheet
# ============================================================================
#
# $PYTHON_EXE layout/plot.py   writes doc/plots/CELL.png from each GDS

import os

import klayout.lay as lay

# cell, and picture width and height in pixels
pictures = [
    ("cb_column",   300, 1500),
    ("cb_railgen", 1200,  420),
]

for cell, width, height in pictures:
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(f"build/layout/{cell}.gds")
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(f"doc/plots/{cell}.png", width, height)
