# ------------------------------------------------------------------ #
# picture.py  PNG of the drawn column, from its GDS                  #
# ------------------------------------------------------------------ #
import sys

import klayout.lay as lay

# drawing layers only, each in a plain colour
LAYERS = [
    ("64/18", "#d0c0ff", 0), ("64/20", "#f0e0a0", 0), ("65/20", "#40a040", 0),
    ("65/44", "#80c080", 0), ("66/20", "#d03030", 0), ("67/20", "#b080d0", 5),
    ("68/20", "#4060e0", 5), ("69/20", "#e08020", 5), ("70/20", "#30b0b0", 5),
    ("89/44", "#606060", 5), ("71/20", "#a0a040", 5),
]


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, 0)
    view.clear_layers()
    for source, colour, dither in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = source
        properties.fill_color = int(colour[1:], 16)
        properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = dither
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 300, 2400)


if __name__ == "__main__":
    main()
