import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) != 3:
        print("usage: plot.py LAYOUT.gds IMAGE.png", file=sys.stderr)
        return 2
    gds, png = argv[1:]
    if not os.path.exists(gds):
        print(f"plot: no layout {gds}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    width = 1600
    height = int(width * box.height() / box.width()) + 1
    view.save_image(png, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
