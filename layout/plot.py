# Pictures for the docs: the drawn cells side by side, then the whole modulator
import os
import klayout.db as db
import klayout.lay as lay

ROWS = [["bias", "ota1", "ota2", "comp"], ["rnet1", "rnet2"], ["clkbuf", "dacdrv", "wake"]]
GAP = 20.0

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("cells")
y = 0.0
for names in ROWS:
    x, height = 0.0, 0.0
    for name in names:
        path = f"build/gds/{name}.gds"
        if not os.path.isfile(path):
            raise SystemExit(f"plot: {path} is missing; run make gds")
        part = db.Layout()
        part.read(path)
        cell = layout.create_cell(name)
        cell.copy_tree(part.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x - box.left, y - box.top))))
        x += box.width() + GAP
        height = max(height, box.height())
    y -= height + GAP
layout.write("build/gds/cells.gds")


def picture(gds, png, width, height):
    if not os.path.isfile(gds):
        raise SystemExit(f"plot: {gds} is missing; run make gds")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


picture("build/gds/cells.gds", "doc/cells_layout.png", 1000, 800)
picture("build/gds/mod2.gds", "doc/mod2_layout.png", 600, 1000)
