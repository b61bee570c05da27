import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# metal layers in drawing order
LAYERS = [
    ("M1", 19, 0, 0x4f7fbf),
    ("M2", 20, 0, 0xd9534f),
    ("M3", 30, 0, 0x5cb85c),
    ("M4", 40, 0, 0xf0ad4e),
    ("M5", 50, 0, 0x8e6bbf),
    ("M6", 60, 0, 0x2ab7ca),
    ("M7", 70, 0, 0xb5651d),
]
BOUNDARY = (100, 0)


def render(gds, png, width):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cells()
    if len(top) != 1:
        raise SystemExit("layout: %s has %d top cells, expected one" % (gds, len(top)))
    drawn = [name for name, layer, datatype, _ in LAYERS if layout.find_layer(layer, datatype) is not None]
    if not drawn:
        raise SystemExit("layout: no metal layer in %s" % gds)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.clear_layers()

    for name, layer, datatype, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = "%d/%d@%d" % (layer, datatype, index + 1)
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0
        view.insert_layer(view.end_layers(), node)

    # cell outlines on top, frame only
    outline = lay.LayerPropertiesNode()
    outline.name = "boundary"
    outline.source = "%d/%d@%d" % (BOUNDARY[0], BOUNDARY[1], index + 1)
    outline.frame_color = 0x9a9a9a
    outline.dither_pattern = 1
    view.insert_layer(view.end_layers(), outline)

    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(1, int(round(width * box.height() / box.width())))
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
    print("layout: %s, %s drawn, %.1f x %.1f um" % (png, " ".join(drawn), box.width(), box.height()))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=700)
    arguments = parser.parse_args()
    render(arguments.gds, arguments.png, arguments.width)
    return 0


if __name__ == "__main__":
    sys.exit(main())
