# Layout picture from a GDS

import os
import sys

import klayout.lay as lay

WIDTH = 800
SOLID = 0
HATCHED = 5

# Layers drawn, bottom to top, with the kit's layer numbers
LAYERS = [
    ("nwell", 64, 20, "#c8a0ff"),
    ("diff", 65, 20, "#40c040"),
    ("tap", 65, 44, "#80e080"),
    ("poly", 66, 20, "#ff4040"),
    ("li", 67, 20, "#9090ff"),
    ("met1", 68, 20, "#4080ff"),
    ("met2", 69, 20, "#ff60ff"),
    ("met3", 70, 20, "#40d0d0"),
    ("capm", 89, 44, "#ffd040"),
    ("met4", 71, 20, "#a0a0a0"),
    ("met5", 72, 20, "#ffa040"),
]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds PICTURE.png")
    gds, png = sys.argv[1], sys.argv[2]

    print(f"layout_png: reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)

    # Show every level of the hierarchy, with the listed layers only
    view.max_hier()
    view.clear_layers()

    for name, layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = SOLID if layer in (65, 66, 89) else HATCHED
        view.insert_layer(view.end_layers(), props)

    view.zoom_fit()

    top = view.cellview(index).layout().top_cell()
    box = top.dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    print(f"layout_png: {box.width():.1f} x {box.height():.1f} um, {WIDTH} x {height} px")
    view.save_image(png, WIDTH, height)
    print(f"layout_png: wrote {png} ({os.path.getsize(png) // 1024} kB)")


if __name__ == "__main__":
    main()
