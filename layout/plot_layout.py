# ----------------------------------------------------------------------------
# plot_layout.py : small PNG of the drawn bank from its GDS
# ----------------------------------------------------------------------------
# $PYTHON_EXE layout/plot_layout.py build/extracted/cavnul_bank.gds doc/bank_layout.png
import os
import sys

import klayout.lay as lay


def main(gds, png, width=900, height=760):
    if not os.path.isfile(gds):
        sys.exit(f"no GDS at {gds}")
    view = lay.LayoutView()
    view.load_layout(gds)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
