"""Render the drawn bank to a PNG for the documentation."""

import argparse

import klayout.lay as lay

# layer, colour, dither pattern (0 solid, 1 hollow, others hatched)
STYLE = [
    ((64, 20), 0x8080ff, 1), ((65, 20), 0x00cc66, 0), ((65, 44), 0x996633, 0),
    ((66, 20), 0xff3333, 0), ((67, 20), 0xcc99ff, 2), ((68, 20), 0x3366ff, 3),
    ((69, 20), 0xff66ff, 5), ((70, 20), 0x33cccc, 9), ((89, 44), 0xffcc00, 1),
    ((71, 20), 0xff9900, 7),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/gds/comparator_bank.gds")
    parser.add_argument("--output", default="doc/layout.png")
    parser.add_argument("--width", type=int, default=600)
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    view.clear_layers()
    for (layer, datatype), colour, dither in STYLE:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = dither
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0)
    view.zoom_box(box)
    height = int(arguments.width * box.height() / box.width())
    view.save_image(arguments.output, arguments.width, height)


if __name__ == "__main__":
    main()
