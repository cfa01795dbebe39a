"""Int1 slice layout plot"""

import sys

import klayout.db as db
import klayout.lay as lay

# Drawn layers of SKY130 and their colours, bottom to top
LAYERS = [
    ((64, 20), 0x9090ff, "nwell"),
    ((65, 20), 0x00cc00, "diff"),
    ((66, 20), 0xff3030, "poly"),
    ((67, 20), 0xb080ff, "li"),
    ((68, 20), 0x3070ff, "met1"),
    ((69, 20), 0xff60ff, "met2"),
    ((70, 20), 0x30d0d0, "met3"),
    ((89, 44), 0xffa000, "capm"),
    ((71, 20), 0xd0d030, "met4"),
]


def main(gds, png):
    print(f"layout_plot: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(png, 900, 900)
    print(f"layout_plot: wrote {png}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
