import os

import klayout.lay as lay

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech")

view = lay.LayoutView()
view.load_layout(os.path.join(ROOT, "build", "layout", "core.gds"))
view.load_layer_props(os.path.join(TECH, "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(os.path.join(ROOT, "doc", "core_layout.png"), 1200, 320)
