#!/usr/bin/env python3
"""Layout plot."""
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown (GDS layer/datatype): name, fill colour, dither pattern
LAYERS = {
    (31, 0): ("NWell", 0x268C6C, 2),
    (1, 0): ("Activ", 0x00CC00, 1),
    (5, 0): ("GatPoly", 0xBF4026, 1),
    (8, 0): ("Metal1", 0x39BFFF, 3),
    (10, 0): ("Metal2", 0x8080A0, 3),
    (30, 0): ("Metal3", 0xD80000, 3),
    (50, 0): ("Metal4", 0x70C020, 3),
    (36, 0): ("MIM", 0xE0A000, 2),
}


def main(gds, png, width):
    print(f"layout_png: reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()

    # Colour the layers listed, hide the rest
    shown = 0
    it = view.begin_layers()
    while not it.at_end():
        props = it.current().dup()
        key = (props.source_layer, props.source_datatype)
        if key in LAYERS:
            name, color, dither = LAYERS[key]
            props.name = name
            props.fill_color = color
            props.frame_color = color
            props.dither_pattern = dither
            props.visible = True
            shown += 1
        else:
            props.visible = False
        view.set_layer_properties(it, props)
        it.next()
    if shown == 0:
        sys.exit(f"layout_png: none of the plotted layers is in {gds}")

    box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
    height = max(1, round(width * box.height() / box.width()))
    print(f"layout_png: writing {png} ({width} x {height})")
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png [WIDTH]")
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) == 4 else 400)
