# ------------------------------------------------------------------------------
# layout_png.py          picture of a drawn layout for the documents
# ------------------------------------------------------------------------------

import argparse

import klayout.lay as lay

LAYER_PROPERTIES = "/opt/pdk/sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    parser = argparse.ArgumentParser(prog="scripts/layout_png.py")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=240)
    parser.add_argument("--height", type=int, default=1600)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)


if __name__ == "__main__":
    main()
