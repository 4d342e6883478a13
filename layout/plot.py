# Layout picture

import argparse
import os

import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# layers shown: devices, wells, routing and the MIM
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (36, 0), (126, 0), (128, 0)}


def layer_pair(text):
    layer, datatype = text.split("/")
    return int(layer), int(datatype)


def write_picture(gds, output, width, shown=SHOWN):
    # load the layout with the kit's colours
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()

    # hide everything but the layers worth seeing
    item = view.begin_layers()
    while not item.at_end():
        node = item.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        item.next()

    # write the picture at the layout's aspect ratio
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(output, width, height)
    print(f"plot: wrote {output} ({width} x {height})")


def main():
    parser = argparse.ArgumentParser(description="Write a PNG of a layout.")
    parser.add_argument("gds")
    parser.add_argument("-o", "--output", default="doc/core_layout.png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--layers", nargs="+", type=layer_pair, help="layer/datatype pairs shown")
    arguments = parser.parse_args()
    write_picture(arguments.gds, arguments.output, arguments.width, set(arguments.layers) if arguments.layers else SHOWN)


if __name__ == "__main__":
    main()
