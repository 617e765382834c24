"""Picture of the drawn cml 2/3 cell with a scale bar and a legend of its layers."""

import argparse
import io
import os
import sys

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.image  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402
from mpl_toolkits.axes_grid1.anchored_artists import AnchoredSizeBar  # noqa: E402

import caption  # noqa: E402

PROPERTIES = "$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"
DPI = 100
IMAGE_WIDTH_IN = 10.0
LEGEND_WIDTH_IN = 2.4
TITLE_IN = 0.4
FOOTER_IN = 0.3
MARGIN = 0.03
SCALE_ROOM = 0.09


class LayoutError(Exception):
    pass


def scale_length(width):
    """The longest 1, 2 or 5 times a power of ten that is at most a fifth of width."""
    if width <= 0:
        raise LayoutError(f"the cell is {width} um wide")
    decade = 10.0 ** int(f"{width / 5:e}".split("e")[1])
    return max(step * decade for step in (1, 2, 5) if step * decade <= width / 5)


def load(gds, properties):
    if not os.path.isfile(gds):
        raise LayoutError(f"{gds}: no such file")
    if not os.path.isfile(properties):
        raise LayoutError(f"{properties}: no layer properties file")
    view = lay.LayoutView()
    try:
        view.load_layout(gds, True)
    except RuntimeError as error:
        raise LayoutError(f"{gds}: {error}") from None
    layout = view.active_cellview().layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{gds}: {len(tops)} top cells, one needed")
    # layers missing from the file are still drawn, in colours of the view's own
    view.load_layer_props(properties, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    return view, layout, tops[0]


def drawn_layers(view, layout, cell):
    """Name, fill and frame colour of each visible layer that holds shapes other than text, in the view's order."""
    found = []
    for node in view.each_layer():
        index = layout.find_layer(node.source_layer, node.source_datatype)
        if index is None or not node.visible:
            continue
        shapes = cell.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.SAll & ~db.Shapes.STexts
        if shapes.at_end():
            continue
        name = node.name.split(" - ")[0].strip()
        number = f"{node.source_layer}/{node.source_datatype}"
        label = f"{name} {number}" if name and name != number else number
        fill, frame = node.eff_fill_color(True) & 0xFFFFFF, node.eff_frame_color(True) & 0xFFFFFF
        found.append((label, f"#{fill:06x}", f"#{frame:06x}"))
    if not found:
        raise LayoutError(f"cell {cell.name} holds no shapes on a visible layer")
    return found


def draw(gds, commit, date, properties):
    view, layout, cell = load(gds, properties)
    bounds = cell.dbbox()
    if bounds.empty():
        raise LayoutError(f"cell {cell.name} is empty")
    margin = MARGIN * max(bounds.width(), bounds.height())
    left, right = bounds.left - margin, bounds.right + margin
    bottom = bounds.bottom - margin - SCALE_ROOM * bounds.height()
    columns = round(IMAGE_WIDTH_IN * DPI)
    rows = round(columns * (bounds.top + margin - bottom) / (right - left))
    top = bottom + (right - left) * rows / columns
    pixels = view.get_pixels_with_options(columns, rows, 0, 0, 0, db.DBox(left, bottom, right, top))
    picture = matplotlib.image.imread(io.BytesIO(pixels.to_png_data()), format="png")

    # image pixels one to one with the saved figure's
    width = IMAGE_WIDTH_IN + LEGEND_WIDTH_IN
    height = rows / DPI + TITLE_IN + FOOTER_IN
    figure = plt.figure(figsize=(width, height))
    axes = figure.add_axes((0, FOOTER_IN / height, IMAGE_WIDTH_IN / width, rows / DPI / height))
    axes.imshow(picture, extent=(left, right, bottom, top), interpolation="none")
    axes.set_axis_off()
    axes.set_title(f"{cell.name}, drawn layout", fontsize=10)

    length = scale_length(bounds.width())
    axes.add_artist(AnchoredSizeBar(axes.transData, length, f"{length:g} µm", "lower left", pad=0.4, borderpad=0.4,
                                    frameon=False, size_vertical=length / 25, fontproperties={"size": 9}))
    handles = [Patch(facecolor=fill, edgecolor=frame, alpha=0.6, label=label)
               for label, fill, frame in drawn_layers(view, layout, cell)]
    corner = (IMAGE_WIDTH_IN / width + 0.005, 1 - TITLE_IN / height)
    figure.legend(handles=handles, loc="upper left", bbox_to_anchor=corner, fontsize=8, title="drawn layers",
                  title_fontsize=9, frameon=False)
    caption.add(figure, caption.line(commit, date, "layout"))
    return figure


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("picture")
    parser.add_argument("--commit", required=True, type=caption.commit_argument)
    parser.add_argument("--date", required=True, type=caption.date_argument)
    parser.add_argument("--properties", default=os.path.expandvars(PROPERTIES), help="klayout layer properties (.lyp)")
    args = parser.parse_args(argv)
    try:
        figure = draw(args.gds, args.commit, args.date, args.properties)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figure.savefig(args.picture, dpi=DPI)
    return 0


if __name__ == "__main__":
    sys.exit(main())
