"""Draws doc/sar_core.png from the GDS that layout/sar_core.tcl writes."""
import sys

import klayout.lay as lay

# IHP SG13G2 layer (number, datatype) and its colour
COLOURS = {
    (31, 0): "#cccc00",   # NWell
    (1, 0): "#00cc00",    # Activ
    (5, 0): "#cc0000",    # GatPoly
    (6, 0): "#555555",    # Cont
    (8, 0): "#0000ff",    # Metal1
    (10, 0): "#ff00ff",   # Metal2
    (30, 0): "#00aaaa",   # Metal3
    (50, 0): "#aa8800",   # Metal4
    (67, 0): "#888800",   # Metal5
    (36, 0): "#000000",   # MIM
    (126, 0): "#ff8800",  # TopMetal1
    (134, 0): "#884400",  # TopMetal2
}


def main(gds, png, width=1400, height=534):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current().dup()
        key = (properties.source_layer, properties.source_datatype)
        properties.visible = key in COLOURS
        if properties.visible:
            properties.fill_color = int(COLOURS[key][1:], 16)
            properties.frame_color = properties.fill_color
            properties.dither_pattern = 1
        view.set_layer_properties(layer, properties)
        layer.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
