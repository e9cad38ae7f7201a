"""Picture of a GDS with the kit's layer colours, a legend and a label on each block."""

import argparse
import io
import os

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402
from PIL import Image  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

BLOCK_NAMES = {
    "lna_input": "input device and bias",
    "lna_cascode_step": "cascode and gain step",
    "lna_load_follower": "load and follower",
    "lna_esd": "ESD diodes",
    "lna_decap": "decoupling",
    "lna_decap_low": "decoupling",
    "lna_decap_high": "decoupling",
    "lna_damping": "supply damping",
    "lna_enable": "power-down",
    "e5_input": "input pair and bias",
    "e5_cascode": "cascode and gain step",
    "e5_load_follower": "load and follower",
    "e5_bank": "decoupling and damping",
    "e5_enable": "power-down",
}

LEGEND_LAYERS = [
    (134, 0), (126, 0), (67, 0), (50, 0), (30, 0), (10, 0), (8, 0),
    (36, 0), (5, 0), (1, 0), (31, 0),
]

DPI = 100
MARGIN = 0.05
SWATCH = (36, 20)
LEGEND_COLUMNS = 6
LEGEND_ROW = 30
LABEL_SIZE = 11


def new_view():
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    return view


def pixels(view, width, height, box):
    buffer = view.get_pixels_with_options(width, height, 1, 1, 0, box)
    return mpimg.imread(io.BytesIO(buffer.to_png_data()), format="png")


def drawn_layers(layout):
    drawn = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if not layout.top_cell().bbox_per_layer(index).empty():
            drawn.add((info.layer, info.datatype))
    return drawn


def layer_names(view):
    names = {}
    node = view.begin_layers()
    while not node.at_end():
        properties = node.current()
        names[(properties.source_layer, properties.source_datatype)] = properties.name
        node.next()
    return names


def blocks(top):
    found = []
    for instance in top.each_inst():
        # the kit's PCells placed at the top (via stacks) read back as proxies, not blocks
        if instance.cell.is_proxy():
            continue
        name = instance.cell.name
        found.append((BLOCK_NAMES.get(name, name), instance.dbbox()))
    return found


def swatches(layers):
    layout = db.Layout()
    cell = layout.create_cell("legend")
    boxes = []
    for position, layer in enumerate(layers):
        box = db.DBox(position * 10, 0, position * 10 + 6, 3)
        cell.shapes(layout.layer(*layer)).insert(box)
        boxes.append(box.enlarged(0.2, 0.2))

    view = new_view()
    view.show_layout(layout, False)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    width, height = SWATCH
    return [pixels(view, width, height, box) for box in boxes]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    arguments = parser.parse_args()

    view = new_view()
    view.load_layout(arguments.gds, False)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    layout = view.active_cellview().layout()
    top = layout.top_cell()

    # pad the box to the picture's aspect, so a pixel maps straight back to micrometres
    box = top.dbbox()
    margin = MARGIN * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    width = arguments.width
    height = round(width * box.height() / box.width())
    box = db.DBox(box.left, box.bottom, box.right, box.bottom + box.width() * height / width)
    picture = pixels(view, width, height, box)

    names = layer_names(view)
    drawn = drawn_layers(layout)
    legend = [layer for layer in LEGEND_LAYERS if layer in drawn]
    rows = -(-len(legend) // LEGEND_COLUMNS)
    legend_height = rows * LEGEND_ROW + 16
    total = height + legend_height

    figure = plt.figure(figsize=(width / DPI, total / DPI), dpi=DPI)
    axes = figure.add_axes([0, legend_height / total, 1, height / total])
    axes.imshow(picture, extent=(box.left, box.right, box.bottom, box.top),
                interpolation="nearest")
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_axis_off()

    # block outlines and names
    for name, bounds in blocks(top):
        axes.add_patch(Rectangle((bounds.left, bounds.bottom), bounds.width(), bounds.height(),
                                 fill=False, edgecolor="black", linestyle="--", linewidth=1))

        # a name wider than a tall narrow block (a pad ring strip) runs along it instead
        name_pixels = 0.7 * LABEL_SIZE * len(name)
        block_pixels = bounds.width() * width / box.width()
        upright = bounds.height() > 1.5 * bounds.width() and name_pixels > block_pixels
        axes.text(bounds.center().x, bounds.center().y, name, ha="center", va="center",
                  rotation=90 if upright else 0, fontsize=LABEL_SIZE, fontweight="bold",
                  bbox={"boxstyle": "round,pad=0.3", "facecolor": "white",
                        "edgecolor": "0.3", "alpha": 0.9})

    # layer legend
    column_width = width / LEGEND_COLUMNS
    swatch_width, swatch_height = SWATCH
    for position, (layer, swatch) in enumerate(zip(legend, swatches(legend))):
        row, column = divmod(position, LEGEND_COLUMNS)
        x = round(12 + column * column_width)
        y = round(legend_height - 8 - (row + 1) * LEGEND_ROW + (LEGEND_ROW - swatch_height) / 2)
        figure.figimage(swatch, xo=x, yo=y, origin="upper")
        label = names.get(layer, f"{layer[0]}/{layer[1]}").removesuffix(".drawing")
        figure.text((x + swatch_width + 8) / width, (y + swatch_height / 2) / total, label,
                    va="center", fontsize=10)

    # a 64-colour palette keeps the committed picture small
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI, facecolor="white")
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(arguments.png, optimize=True)


if __name__ == "__main__":
    main()
