# Picture of the routed trim logic, run as: klayout -zz -r flow/layout_png.py -rd gds=GDS -rd png=PNG
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
# leave room for the pin names beyond the die
box = view.active_cellview().cell.dbbox()
view.zoom_box(box.enlarged(0.15 * box.width(), 0.06 * box.height()))
view.save_image(png, 640, 640)
print(f"wrote {png} ({os.path.getsize(png)} bytes)")
