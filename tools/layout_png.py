# ==============================================================================
# layout_png.py    KLayout script that renders a GDS as PNG
# ==============================================================================
#
# Run as
#   klayout -zz -r tools/layout_png.py -rd gds=build/gds/pfet_unit.gds \
#       -rd png=doc/pfet_unit.png -rd lyp=$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp

import sys

import klayout.lay as lay

WIDTH_PX = 800


def give_up(message):
    print(f"layout_png: FAIL {message}")
    sys.exit(1)


for name in ("gds", "png", "lyp"):
    if name not in globals():
        give_up(f"-rd {name}=... is missing")

view = lay.LayoutView()
try:
    view.load_layout(gds, True)
except Exception as error:
    give_up(f"cannot read {gds}: {error}")
try:
    view.load_layer_props(lyp)
except Exception as error:
    give_up(f"cannot read layer properties {lyp}: {error}")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()

box = view.cellview(0).cell.dbbox()
height = int(WIDTH_PX * box.height() / box.width())
view.save_image(png, WIDTH_PX, max(height, 1))
print(f"layout_png: wrote {png}")
