# ----------------------------------------------------------------------
# layout_png.py   small PNG plots of the drawn blocks
# ----------------------------------------------------------------------

import sys

import klayout.lay as lay


def main(argv):
    if len(argv) != 2:
        print("usage: layout_png.py LAYOUT.gds PLOT.png", file=sys.stderr)
        return 2
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(argv[0], True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(argv[1], 800, 400)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
