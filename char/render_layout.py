# KLayout (klayout -zz -r): one PNG per cell GDS, drawn with the kit's layer properties.
#   klayout -zz -r char/render_layout.py -rd gds_dir=build/gds -rd out=DIR -rd lyp=sg13g2.lyp \
#           -rd cells="jw_inv_1 jw_nand2_1"
import os

import pya

PX_PER_UM = 40  # 3.78 um rows -> ~150 px per row

for cell in cells.split():
    view = pya.LayoutView()
    view.load_layout(os.path.join(gds_dir, cell + ".gds"), True)
    view.load_layer_props(lyp)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box.enlarged(0.3, 0.3))
    w = int((box.width() + 0.6) * PX_PER_UM)
    h = int((box.height() + 0.6) * PX_PER_UM)
    view.save_image(os.path.join(out, cell + ".png"), w, h)
