# ==============================================================================
# draw_layout.py : picture of the routed logic, with its run named
# ==============================================================================

import argparse
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

LABEL_LAYER = (255, 0)
LABEL_HEIGHT_UM = 1.6
LABEL_GAP_UM = 1.0

# Cell layers up to the first metal, and markers, hidden so that the wiring reads
FIRST_SHOWN = 20
MARKERS = {88, 97, 98, 99, 100, 101, 110}


def draw(gds, layer_file, png, label, width):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    if top is None:
        raise SystemExit("draw_layout: %s has no single top cell" % gds)
    view.load_layer_props(str(layer_file))

    # Run name as text below the die, on a layer of its own
    generator = db.TextGenerator.default_generator()
    box = top.dbbox()
    scale = LABEL_HEIGHT_UM / generator.dheight()
    text = generator.text(label, layout.dbu, scale)
    place = db.Trans(int(round(box.left / layout.dbu)),
                     int(round((box.bottom - LABEL_GAP_UM - LABEL_HEIGHT_UM) / layout.dbu)))
    label_layer = layout.layer(*LABEL_LAYER)
    top.shapes(label_layer).insert(text.transformed(place))

    node = lay.LayerPropertiesNode()
    node.source = "%d/%d@1" % LABEL_LAYER
    node.name = "run"
    node.fill_color = 0xffffff
    node.frame_color = 0xffffff
    node.dither_pattern = 0
    view.insert_layer(view.end_layers(), node)

    iterator = view.begin_layers()
    while not iterator.at_end():
        properties = iterator.current()
        if properties.source_layer < FIRST_SHOWN or properties.source_layer in MARKERS:
            properties.visible = False
        iterator.next()

    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, width)


def main():
    parser = argparse.ArgumentParser(description="Draw the routed logic from its GDS.")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("layers", type=pathlib.Path, help="KLayout layer properties (.lyp)")
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--label", required=True)
    parser.add_argument("--width", type=int, default=800)
    arguments = parser.parse_args()
    for path in (arguments.gds, arguments.layers):
        if not path.is_file():
            raise SystemExit("draw_layout: missing %s" % path)
    draw(arguments.gds, arguments.layers, arguments.png, arguments.label, arguments.width)
    if not arguments.png.is_file():
        raise SystemExit("draw_layout: KLayout wrote no %s" % arguments.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
