# PNG of a generated layout for the docs, in the kit's layer colours.
#   $PYTHON_EXE prims/picture.py CELL.gds OUT.png [WIDTH]
import os
import sys

import klayout.lay as lay


def main(arguments):
    if len(arguments) not in (2, 3):
        sys.stderr.write("usage: picture.py CELL.gds OUT.png [WIDTH]\n")
        return 2
    gds, png = arguments[0], arguments[1]
    width = int(arguments[2]) if len(arguments) == 3 else 900
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                              "klayout", "tech", "sg13g2.lyp")
    if not os.path.exists(gds):
        sys.stderr.write(f"picture: no such file: {gds}\n")
        return 2

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # height follows the cell's aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = max(120, int(width * box.height() / box.width()))
    view.save_image(png, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
