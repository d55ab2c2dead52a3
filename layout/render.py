"""The sampler's layout as a picture: python3 layout/render.py GDS PNG (run by `make layout-png`).

KLayout's own renderer (klayout.lay.LayoutView, headless) draws the GDS that layout/sampler.tcl
wrote, flattened, in a few layers only: wells, diffusion, poly, the four metals that carry the
wiring (metal 1 within devices, metal 2 rises, metal 3 tracks, metal 4 risers) and the poly
resistors. A small palette PNG keeps the file under ~150 kB.
"""
import sys

import klayout.lay as lay

# (layer, datatype): fill colour, dither pattern (KLayout's index), in drawing order
LAYERS = [
    ((64, 20), 0xd8d8ff, 1),    # n-well
    ((65, 20), 0x40b040, 2),    # diffusion
    ((65, 44), 0x209020, 2),    # taps (guard rings)
    ((66, 20), 0xd02020, 0),    # poly
    ((66, 13), 0xff8080, 0),    # p+ poly resistors
    ((68, 20), 0x3050d0, 3),    # metal 1
    ((69, 20), 0xc030c0, 9),    # metal 2
    ((70, 20), 0x00a0a0, 10),   # metal 3
    ((71, 20), 0xd08000, 11),   # metal 4
]


def main(gds, png, width=1600, height=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, 0)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, dither in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 layout/render.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
