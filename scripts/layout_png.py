# Picture of a GDS for the documents
import sys

import klayout.db as db
import klayout.lay as lay

# Layers drawn, lowest first, with their fill colours
SHOWN = [
    ((64, 20), 0xc8e6c9), ((65, 20), 0x43a047), ((65, 44), 0x1b5e20), ((125, 44), 0xff8a65),
    ((66, 20), 0xe53935), ((67, 20), 0x8e24aa), ((68, 20), 0x1e88e5), ((69, 20), 0xfdd835),
    ((70, 20), 0x00acc1), ((89, 44), 0x6d4c41), ((71, 20), 0x546e7a),
]


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 640
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    view.clear_layers()

    # Show each layer as a light hatch so that the layers below stay visible
    for (layer, datatype), colour in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 2 if layer in (70, 71, 89) else 0
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"layout_png: wrote {png}, {width} x {height} pixels")


if __name__ == "__main__":
    main()
