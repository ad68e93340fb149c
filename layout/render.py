"""Render the input stage GDS to a small PNG for the documentation."""
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 GDS layer, datatype -> fill colour
LAYERS = [
    ((64, 20), "#c8e6c9"),  # nwell
    ((65, 20), "#4caf50"),  # diffusion
    ((66, 20), "#e53935"),  # poly
    ((66, 13), "#ff9800"),  # poly resistor marker
    ((67, 20), "#8e24aa"),  # li
    ((68, 20), "#1e88e5"),  # metal1
    ((69, 20), "#f06292"),  # metal2
    ((70, 20), "#00acc1"),  # metal3
]


def main(gds, png, width=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
