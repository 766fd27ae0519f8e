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
size = int(sys.argv[4]) if len(sys.argv) > 4 else 1400
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# A whole slice is drawn turned on its side, tap selector on the left.
layout = db.Layout()
layout.read(gds)
slice_cell = layout.top_cell()
shown = slice_cell
if window is None:
    shown = layout.create_cell("turned")
    shown.insert(db.DCellInstArray(slice_cell.cell_index(), db.DCplxTrans(1, -90, False, 0, 0)))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true" if window else "false")
index = view.show_layout(layout, False)
view.cellview(index).cell = shown
view.load_layer_props(lyp)
view.max_hier()

# the drawn layers only
keep = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (31, 0), (14, 0), (49, 0), (50, 0),
        (8, 25), (10, 25), (30, 25), (50, 25)}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
    node.visible = info is not None and (info.layer, info.datatype) in keep
    layers.next()

box = db.DBox(*window) if window else shown.dbbox()
view.zoom_box(box.enlarged(0.5, 0.5))
scale = size / max(box.width(), box.height())
os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
view.save_image(png, max(int(box.width() * scale), 200), max(int(box.height() * scale), 200))
