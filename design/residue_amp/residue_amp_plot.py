"""Plot of the residue_amp layout."""

import sys

import klayout.db as db
import klayout.lay as lay

# Layers to show: GDS layer, datatype, name, fill colour
LAYERS = [
    (64, 20, "nwell", 0xC8C8C8),
    (65, 20, "diff", 0x40A040),
    (66, 20, "poly", 0xD02020),
    (67, 20, "li1", 0x9060C0),
    (68, 20, "met1", 0x2060E0),
    (69, 20, "met2", 0xE0A000),
    (70, 20, "met3", 0x20B0B0),
    (89, 44, "capm", 0xE040A0),
    (71, 20, "met4", 0x806040),
]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: residue_amp_plot.py LAYOUT.gds IMAGE.png")
    gds, png = sys.argv[1], sys.argv[2]

    # Load the layout with every level of hierarchy shown
    print(f"residue_amp_plot: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.clear_layers()
    for layer, datatype, name, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 2
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    # Write the image
    view.save_image(png, 1400, 900)
    print(f"residue_amp_plot: wrote {png}")


if __name__ == "__main__":
    main()
