# ----------------------------------------------------------------------------
# lna_core_png.py: picture of the drawn first stage for the documentation
# ----------------------------------------------------------------------------
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/lna_core_png.py
# Reads build/layout/lna_core.gds, writes doc/lna_core_layout.png with the kit's layer colours.
import os
import pya

root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
view = pya.LayoutView()
view.load_layout(os.path.join(root, "build", "layout", "lna_core.gds"), True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(os.path.join(root, "doc", "lna_core_layout.png"), 1400, 430)
