"""Draws doc/expcore_layout.png, a small picture of the drawn exponential core (make layout-png).

Reads build/gds/expcore.gds (make layout) and renders it with KLayout's own layout view and the kit's
layer colours (sky130A.lyp); run with the Python that has the klayout module ($PYTHON_EXE)."""
import os
import sys

import klayout.lay as lay


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/expcore.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/expcore_layout.png"
    if not os.path.exists(gds):
        raise SystemExit("no %s: run make layout first" % gds)
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 800)
    print("wrote %s" % png)


if __name__ == "__main__":
    main()
