"""Saves a picture of a GDS with the kit's layer colours (run in KLayout with -rd gds=... -rd png=...)."""

import os

import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, "sg13g2")  # noqa: F821 (given with -rd)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
size = int(globals().get("size", "900"))
view.save_image(png, size, size)  # noqa: F821
