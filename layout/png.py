"""Draw the first integrator's top cell (integ1: two bootsw, sc1 and ota1, placed and wired) into
docs/integ1_layout.png, with the kit's KLayout layer colours. Build the GDS first
(make -f layout/integ1.mk integ1-layout). Usage, from the project root: $PYTHON_EXE layout/png.py"""
import os
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout("build/layout/integ1.gds", True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image("docs/integ1_layout.png", 1200, 280)
