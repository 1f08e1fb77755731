"""Pixel core picture"""

import sys

import klayout.lay as lay

# GDS layer, fill colour and whether it is drawn as an outline only
LAYERS = [
    ((31, 0), 0xE8E4C8, False),   # NWell
    ((1, 0), 0x40B040, False),    # Activ
    ((5, 0), 0xD03030, False),    # GatPoly
    ((128, 0), 0x902020, False),  # PolyRes
    ((8, 0), 0x3050E0, False),    # Metal1
    ((10, 0), 0xF08020, False),   # Metal2
    ((30, 0), 0xA030C0, False),   # Metal3
    ((50, 0), 0x10A0A0, False),   # Metal4
    ((36, 0), 0x806040, True),    # MIM
    ((126, 0), 0xD000D0, True),   # TopMetal1
]


def main(gds, png, width=900):
    print(f"Drawing {gds} into {png}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    view.clear_layers()
    for (layer, datatype), colour, outline in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if outline else 0
        props.width = 2 if outline else 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(0.5, 0.5)
    height = int(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, width, height)
    print(f"Wrote {png}, {width} by {height} pixels")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
