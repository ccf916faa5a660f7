"""docs/layout.png: a picture of the drawn core in the kit's layer colours.

Run inside KLayout: klayout -zz -r layout/picture.py (make picture), after make layout.
"""

import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")

view = pya.LayoutView()
view.load_layout(os.path.join(ROOT, "build/gds/jorna_core.gds"), 0)
view.load_layer_props(os.path.join(KIT, "libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(os.path.join(ROOT, "docs/layout.png"), 1000, 420)
