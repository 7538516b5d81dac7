# ------------------------------------------------------------------------------
# layout_png.py          picture of a drawn layout for the documents
# ------------------------------------------------------------------------------
#
# KLayout draws the layout with the kit's layer colours, and matplotlib puts
# the cell's name, its size and the run that made the GDS beneath it.

import argparse
import os
import tempfile

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402


def layer_properties():
    """The kit's KLayout layer colours under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(root, os.environ.get("PDK", "sky130A"),
                        "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(path):
        raise SystemExit(f"layout_png: no layer properties at {path}")
    return path


def top_cell(gds):
    """Name and size in um of the GDS's single top cell."""
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"layout_png: {gds} has {len(tops)} top cells, not one")
    box = tops[0].dbbox()
    return tops[0].name, box.width(), box.height()


def main():
    parser = argparse.ArgumentParser(prog="scripts/layout_png.py")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--run", required=True, help="run that made the GDS")
    parser.add_argument("--width", type=int, default=240)
    parser.add_argument("--height", type=int, default=1600)
    args = parser.parse_args()

    name, width_um, height_um = top_cell(args.gds)
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(layer_properties())
    view.max_hier()
    view.zoom_fit()
    with tempfile.TemporaryDirectory() as folder:
        raw = os.path.join(folder, "layout.png")
        view.save_image(raw, args.width, args.height)
        picture = mpimg.imread(raw)

    dpi = 100
    # room for the caption beside a narrow picture
    figure = plt.figure(figsize=(max(args.width, 384) / dpi, args.height / dpi + 0.9), dpi=dpi)
    axes = figure.add_axes([0.0, 0.9 / (args.height / dpi + 0.9), 1.0,
                            1.0 - 0.9 / (args.height / dpi + 0.9)])
    axes.imshow(picture)
    axes.axis("off")
    figure.text(0.5, 0.55 / (args.height / dpi + 0.9),
                f"{name}, bounding box {width_um:.2f} x {height_um:.2f} um", ha="center", fontsize=7)
    figure.text(0.5, 0.2 / (args.height / dpi + 0.9), args.run, ha="center", fontsize=5,
                wrap=True)
    figure.savefig(args.png, dpi=dpi)
    plt.close(figure)


if __name__ == "__main__":
    main()
