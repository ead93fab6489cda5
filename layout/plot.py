"""Write a PNG of the drawn core from its GDS, in the kit's layer colours."""

import os
import sys

import klayout.lay as lay

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")


def main(gds, png, width=900, height=1200, box=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.max_hier()
    if box:
        import klayout.db as db
        view.zoom_box(db.DBox(*box))
    else:
        view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    box = [float(v) for v in sys.argv[3].split(",")] if len(sys.argv) > 3 else None
    main(sys.argv[1], sys.argv[2], box=box)
