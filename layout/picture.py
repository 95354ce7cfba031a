# ============================================================================
# picture.py  --  PNG of the drawn Clevra core
# ============================================================================

import os
import sys

import klayout.lay as lay

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
PROPERTIES = os.path.join(KIT, "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main(source, target, width=1600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(source, True)
    if os.path.exists(PROPERTIES):
        view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(120, round(width * box.height() / box.width()))
    view.save_image(target, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
