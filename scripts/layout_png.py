"""layout_png.py: the drawn core's picture for the docs (doc/layout.png).

    $PYTHON_EXE scripts/layout_png.py GDS PNG [WIDTH_PX]

KLayout's own viewer, headless, with the kit's layer colours
(sky130A.lyp under $PDK_ROOT), all levels of the hierarchy shown, labels
hidden. The picture is a view of build/layout/tupclk_core.gds, which
`make layout` draws; `make layout-png` runs this script.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
if "PDK_ROOT" not in os.environ:
    sys.exit("layout_png: PDK_ROOT is not set")
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
ly = db.Layout()
ly.read(gds)
top = ly.top_cell().bbox()
height = max(200, int(width * top.height() / max(1, top.width())))
v = lay.LayoutView()
v.set_config("background-color", "#ffffff")
v.set_config("grid-visible", "false")
v.set_config("text-visible", "false")
v.load_layout(gds, True)
v.load_layer_props(lyp)
v.max_hier()
v.zoom_fit()
v.save_image(png, width, height)
print(f"{png}: {width} x {height} px of {gds} ({top.width() * ly.dbu:.1f} x {top.height() * ly.dbu:.1f} um)")
