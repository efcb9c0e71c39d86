# =============================================================================
# plot_layout.py   renders the drawn core to a small PNG
# =============================================================================
# Run as: klayout -zz -r layout/plot_layout.py -rd gds=GDS -rd png=PNG

import os
import sys

import pya

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
WIDTH = 900

gds = globals().get("gds", "build/gds/bandgap_core.gds")
png = globals().get("png", "doc/bandgap_core.png")
if not os.path.exists(gds):
    print(f"plot_layout: no layout at {gds}", file=sys.stderr)
    sys.exit(1)

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(KIT, "libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# labels and device texts clutter a picture this small
for layer in view.each_layer():
    if layer.source_datatype in (2, 25) or layer.source_layer == 63:
        layer.visible = False
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
height = int(WIDTH * box.height() / box.width())
view.resize(WIDTH, height)
view.zoom_box(box)
view.save_image(png, WIDTH, height)
