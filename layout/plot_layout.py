# Picture of the drawn core
#
# Run from the project root after make layout:
#   $PYTHON_EXE layout/plot_layout.py [build/layout/lna_core.gds] [doc/lna_core_layout.png]

import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/lna_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/lna_core_layout.png"
width = 600

# Layers from the bottom up: GDS layer, colour, KLayout stipple (0 solid, 1 hollow, 5 light hatch)
layers = [
    ((31, 0), 0x9ecbff, 1),   # NWell
    ((1, 0), 0x2ca02c, 0),    # Activ
    ((5, 0), 0xd62728, 0),    # GatPoly
    ((128, 0), 0x8c564b, 0),  # rppd body
    ((8, 0), 0x1f3fbf, 5),    # Metal1
    ((10, 0), 0xc020c0, 5),   # Metal2
    ((30, 0), 0x17becf, 5),   # Metal3
    ((50, 0), 0xbcbd22, 5),   # Metal4
    ((67, 0), 0x7f7f7f, 1),   # Metal5
    ((36, 0), 0x6b3d00, 1),   # MIM
    ((126, 0), 0xff7f0e, 5),  # TopMetal1
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.clear_layers()
for (number, datatype), colour, stipple in layers:
    props = lay.LayerProperties()
    props.source = f"{number}/{datatype}@1"
    props.fill_color = props.frame_color = colour
    props.dither_pattern = stipple
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()

box = view.cellview(0).layout().top_cell().dbbox()
view.save_image(png, width, round(width * box.height() / box.width()))
print(f"wrote {png}")
