# Picture of a GDS in the kit's layer colours, run in KLayout
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, False)  # noqa: F821 (set by -rd)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(out, int(width) if "width" in globals() else 1600, int(height) if "height" in globals() else 760)  # noqa: F821
