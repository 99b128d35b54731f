import os
import sys

import klayout.lay as lay

if len(sys.argv) != 4:
    sys.exit("usage: picture.py GDS CELL PNG")
gds, cell, png = sys.argv[1:]

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
layout = view.active_cellview().layout()
if not layout.has_cell(cell):
    sys.exit(f"{gds} holds no cell {cell}")
top = layout.cell(cell)
view.select_cell(top.cell_index(), 0)
view.max_hier()
view.zoom_fit()

# Width fixed, height from the cell's shape
box = top.dbbox()
width = 1600
height = max(300, min(1600, round(width * box.height() / box.width())))
view.save_image(png, width, height)
