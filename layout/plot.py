"""Layout picture of a drawn cell"""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layer, datatype, legend name, colour
LAYERS = (
    (64, 20, "nwell", 0xd0d0d0),
    (65, 20, "diff", 0x2ca02c),
    (65, 44, "tap", 0x98df8a),
    (66, 20, "poly", 0xd62728),
    (67, 20, "li1", 0x9467bd),
    (68, 20, "met1", 0x1f77b4),
    (69, 20, "met2", 0xff7f0e),
    (70, 20, "met3", 0x17becf),
    (71, 20, "met4", 0x8c564b),
)
# a scratch layer of the loaded copy for the title and legend, never written back
TEXT_LAYER = (1000, 0)
TEXT_COLOUR = 0x000000
WIDTH_PX = 640
MAX_HEIGHT_PX = 900


class PlotError(RuntimeError):
    pass


def top_cell(layout, name):
    """The named cell, or the layout's only top cell."""
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise PlotError(f"no cell {name} in the layout")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PlotError(f"{len(tops)} top cells, name one with --cell")
    return tops[0]


def text_region(layout, text, height):
    """Text as polygons of the given height (um), its lower left corner at the origin."""
    generator = db.TextGenerator.default_generator()
    return generator.text(text, layout.dbu, height / generator.dheight())


def place(layout, cell, layer, region, left, bottom):
    region.move(db.Vector(round(left / layout.dbu), round(bottom / layout.dbu)))
    cell.shapes(layer).insert(region)


def annotate(layout, cell, title):
    """Title above the cell and a legend of the drawn layers below it, wrapped at the cell's width."""
    box = cell.dbbox()
    if box.empty():
        raise PlotError(f"cell {cell.name} is empty")
    text_layer = layout.layer(*TEXT_LAYER)
    height = 0.05 * max(box.width(), box.height())
    place(layout, cell, text_layer, text_region(layout, title, height), box.left, box.top + 0.6 * height)

    # draw a swatch and name for each layer that the cell holds
    x, y = box.left, box.bottom - 2.2 * height
    shown = []
    for layer, datatype, name, colour in LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None or cell.bbox_per_layer(index).empty():
            continue
        label = text_region(layout, name, 0.8 * height)
        width = height + label.bbox().width() * layout.dbu
        if shown and x + width > box.right:
            x, y = box.left, y - 1.6 * height
        cell.shapes(index).insert(db.DBox(x, y, x + 0.8 * height, y + 0.8 * height))
        place(layout, cell, text_layer, label, x + height, y)
        x += width + 0.8 * height
        shown.append(name)
    if not shown:
        raise PlotError(f"cell {cell.name} holds none of the plotted layers")
    return shown


def layer_node(source, colour, name, dither):
    node = lay.LayerPropertiesNode()
    node.source = source
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = dither
    return node


def plot(gds, png, cell_name=None, title=None):
    gds = Path(gds)
    if not gds.is_file():
        raise PlotError(f"missing layout {gds}")

    # read the layout and mark up a copy in memory
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    cell = top_cell(layout, cell_name)
    view.select_cell(cell.cell_index(), index)
    shown = annotate(layout, cell, title or cell.name)

    # add the layers, hatched so that overlaps stay visible
    view.clear_layers()
    for number, (layer, datatype, name, colour) in enumerate(LAYERS):
        dither = {64: 1, 65: 2}.get(layer, 5 + number % 4)
        view.insert_layer(view.end_layers(), layer_node(f"{layer}/{datatype}@1", colour, name, dither))
    view.insert_layer(view.end_layers(), layer_node(f"{TEXT_LAYER[0]}/{TEXT_LAYER[1]}@1", TEXT_COLOUR, "text", 0))
    view.max_hier()
    view.zoom_fit()

    # size the image from the marked-up cell's shape
    box = cell.dbbox()
    height = min(MAX_HEIGHT_PX, max(120, round(WIDTH_PX * box.height() / box.width() * 1.06)))
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), WIDTH_PX, height, 0, 0, 0, db.DBox(), False)
    if not png.is_file() or png.stat().st_size == 0:
        raise PlotError(f"no image written to {png}")
    print(f"plot: {cell.name} from {gds} to {png}, {WIDTH_PX} x {height} px, "
          f"{png.stat().st_size // 1024} kB, layers {' '.join(shown)}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="cell to draw, default the only top cell")
    parser.add_argument("--title", help="default the cell's name")
    arguments = parser.parse_args()
    plot(arguments.gds, arguments.png, arguments.cell, arguments.title)


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        print(f"plot failed: {error}", file=sys.stderr)
        sys.exit(1)
