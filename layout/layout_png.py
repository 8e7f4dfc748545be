"""Render a GDS to a PNG with the kit's layer colours, for the README and the datasheet."""

import os
import sys

import pya


def main(gds, png, width=900):
    view = pya.LayoutView()
    index = view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    box = view.cellview(index).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    height = int(round(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
    print(f"{png}: {width} x {height}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *(int(arg) for arg in sys.argv[3:4]))
