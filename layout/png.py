# a layout's picture from its gds (make layout-png): KLayout, not Magic: Magic's 'plot pnm' under -dnull (no display) drew only the contact cuts and
# stopped half way, so the picture is drawn by KLayout's layout view with the kit's layer colours
# ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp).
#   $PYTHON_EXE layout/png.py GDS PNG
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
# Port labels readable, no cell frames, no grid.
view.set_config("text-font", "0")
view.set_config("default-text-size", "1")
view.set_config("cell-box-visible", "false")
view.set_config("grid-visible", "false")
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, 1000, 780)
