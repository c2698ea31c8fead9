"""Draw the first integrator's three drawn cells side by side into docs/integ1_layout.png, with
the kit's KLayout layer colours. Build the GDS first (layout/integ1.tcl).
Usage, from the project root: $PYTHON_EXE layout/png.py"""
import os
import klayout.db as db
import klayout.lay as lay

cells = ["ota1", "sc1", "bootsw"]
top = db.Layout()
topcell = top.create_cell("integ1_cells")
x = 0
for name in cells:
    src = db.Layout()
    src.read(f"build/layout/{name}.gds")
    c = top.create_cell(name)
    c.copy_tree(src.top_cell())
    bb = c.bbox()
    topcell.insert(db.CellInstArray(c.cell_index(), db.Trans(x - bb.left, -bb.bottom)))
    x += bb.width() + int(20 / top.dbu)
top.write("build/layout/integ1_cells.gds")

view = lay.LayoutView()
view.load_layout("build/layout/integ1_cells.gds", True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image("docs/integ1_layout.png", 900, 300)
