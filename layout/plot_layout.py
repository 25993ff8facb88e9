# ENSIGN-DRIVE layout picture
import sys

import klayout.lay as lay

# Colours of the layers shown (the kit's layer map numbers)
SHOWN = {
    (64, 20): ("nwell", 0x2060ff, 8), (65, 20): ("diff", 0x20c020, 0), (65, 44): ("tap", 0x108010, 0),
    (66, 20): ("poly", 0xff2020, 0), (86, 20): ("rpm", 0xff80c0, 9), (68, 20): ("met1", 0x4040ff, 9),
    (69, 20): ("met2", 0xc040c0, 9), (70, 20): ("met3", 0xe0a000, 9), (71, 20): ("met4", 0x00a0a0, 9),
    (89, 44): ("capm", 0x808080, 5),
}


def main(gds, png, size=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    # Show only the layers above, each in its colour
    view.clear_layers()
    for (number, datatype), (name, colour, pattern) in SHOWN.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.name = name
        props.fill_color = props.frame_color = colour
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(png, size, size)
    print(f"plot_layout: wrote {png} from {gds}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
