# ==========================================================================
#  plot.py   picture of the drawn column slice
# ==========================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

here = os.path.dirname(os.path.abspath(__file__))
gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(here, "..", "build", "layout", "dg_column.gds")
png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(here, "..", "doc", "dg_column.png")
window = [float(value) for value in sys.argv[3].split(",")] if len(sys.argv) > 3 else None
size = int(sys.argv[4]) if len(sys.argv) > 4 else 1100
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true" if window else "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()

# only the drawn layers that carry the design
keep = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (31, 0), (14, 0), (49, 0), (50, 0),
        (8, 25), (10, 25), (30, 25), (50, 25)}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    index = node.layer_index()
    info = view.cellview(0).layout().get_info(index) if index >= 0 else None
    node.visible = info is not None and (info.layer, info.datatype) in keep
    layers.next()

bbox = view.cellview(0).layout().top_cell().dbbox()
if window:
    bbox = db.DBox(*window)
view.zoom_box(bbox.enlarged(0.5, 0.5))
width = size if bbox.width() >= bbox.height() else int(size * bbox.width() / bbox.height())
height = size if bbox.height() > bbox.width() else int(size * bbox.height() / bbox.width())
os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
view.save_image(png, max(width, 200), max(height, 200))
