# ----------------------------------------------------------------------------
# plot_layout.py : small PNG of a drawn cell from its GDS
# ----------------------------------------------------------------------------
# $PYTHON_EXE layout/plot_layout.py build/extracted/cavnul_bank.gds doc/bank_layout.png
# $PYTHON_EXE layout/plot_layout.py build/extracted/cavnul_drv.gds doc/drv_layout.png 400
#
# With a width in pixels, the height follows the cell's own aspect; without
# one the image is 900 x 760, as for the bank.
import os
import sys

import klayout.lay as lay


def image_size(bbox_width, bbox_height, width):
    """Pixels of an image `width` wide with the cell's aspect."""
    if bbox_width <= 0 or bbox_height <= 0:
        sys.exit("empty layout")
    return width, max(1, round(width * bbox_height / bbox_width))


def main(gds, png, width=None):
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
    if width is None:
        size = (900, 760)
    else:
        box = view.cellview(0).layout().top_cell().dbbox()
        size = image_size(box.width(), box.height(), width)
    view.save_image(png, *size)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_layout.py GDS PNG [WIDTH]")
    width = None
    if len(sys.argv) == 4:
        if not sys.argv[3].isdigit() or int(sys.argv[3]) < 50:
            sys.exit(f"width must be a whole number of pixels, 50 or more: {sys.argv[3]}")
        width = int(sys.argv[3])
    main(sys.argv[1], sys.argv[2], width)
