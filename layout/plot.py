# Picture of the drawn core for the docs, ota1 beside rnet1
import os
import klayout.db as db
import klayout.lay as lay

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
x = 0.0
for name in ("ota1", "rnet1"):
    part = db.Layout()
    part.read(f"build/gds/{name}.gds")
    cell = layout.create_cell(name)
    cell.copy_tree(part.top_cell())
    box = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x - box.left, -box.bottom))))
    x += box.width() + 20.0
layout.write("build/gds/core.gds")

view = lay.LayoutView()
view.load_layout("build/gds/core.gds", True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image("doc/core_layout.png", 1000, 700)
