# Layout picture for the documents
#
# Run with the Python that has the klayout module, from the project root:
#   $PYTHON_EXE doc/render_layout.py build/driver/gds/driver_bit.gds doc/driver_bit.png

import os
import sys

import pya


def main(arguments):
    if len(arguments) not in (2, 4):
        print("usage: render_layout.py GDS PNG [WIDTH HEIGHT]", file=sys.stderr)
        return 2
    gds, png = arguments[:2]
    width, height = (int(arguments[2]), int(arguments[3])) if len(arguments) == 4 else (900, 600)
    if not os.path.isfile(gds):
        print(f"render_layout.py: no layout {gds}", file=sys.stderr)
        return 1

    # Show every level with the kit's layer colours
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"wrote {png}, {width} x {height}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
