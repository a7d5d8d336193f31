# Layout picture
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    # A routed block's pin and supply labels cover its cells, so --no-text leaves them out.
    text = "--no-text" not in argv
    argv = [a for a in argv if a != "--no-text"]
    if len(argv) not in (3, 4):
        sys.exit("usage: layout_png.py [--no-text] CELL.gds OUT.png [WIDTH]")
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) == 4 else 640
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                       "libs.tech", "klayout", "tech", "sky130A.lyp")
    for path in (gds, lyp):
        if not os.path.isfile(path):
            sys.exit("layout_png.py: no such file: " + path)

    # Load the layout and the kit's layer colours.
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if text else "false")
    index = view.load_layout(gds, True)
    view.load_layer_props(lyp)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    if top is None:
        sys.exit("layout_png.py: " + gds + " has no top cell")

    # Fit the whole cell at every hierarchy level and write the picture at the cell's aspect ratio.
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(120, int(width * box.height() / max(box.width(), 1e-3)))
    view.save_image(png, width, height)
    print("layout_png.py: %s -> %s (%d x %d px, cell %.1f x %.1f um)"
          % (gds, png, width, height, box.width(), box.height()))


if __name__ == "__main__":
    main(sys.argv)
