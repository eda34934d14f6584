"""Writes doc/comparator_layout.png, a picture of the drawn comparator core, from build/comparator.gds."""
import os
import sys

import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(gds="build/comparator.gds", png="doc/comparator_layout.png"):
    if not os.path.exists(gds):
        sys.exit(f"{gds} is missing, run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    # Wide enough to tell the rows apart, small enough to stay well under 200 kB.
    view.save_image(png, 700, 900)
    print(f"wrote {png}")


if __name__ == "__main__":
    main(*sys.argv[1:])
