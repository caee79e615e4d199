import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                                "tech", "sky130A.lyp")


def picture(gds, png, width=900, height=620):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"
    target = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
    picture(source, target)
