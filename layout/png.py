#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.lay as lay

# kit layer numbers: drawing colours, back to front
LAYERS = [
    ("nwell", 64, 20, "#c8c8ff"),
    ("dnwell", 64, 18, "#e0c0ff"),
    ("diff", 65, 20, "#40b040"),
    ("tap", 65, 44, "#80c080"),
    ("poly", 66, 20, "#e04040"),
    ("li1", 67, 20, "#a0a0ff"),
    ("met1", 68, 20, "#4060ff"),
    ("met2", 69, 20, "#ff60ff"),
    ("met3", 70, 20, "#40d0d0"),
    ("capm", 89, 44, "#ffa000"),
    ("met4", 71, 20, "#909090"),
    ("met5", 72, 20, "#d0b060"),
]


def render(gds, png, width=700):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    for name, layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    width = min(width, int(900 * box.width() / box.height()))   # a tall layout at most 900 high
    height = int(width * box.height() / box.width())
    view.set_config("background-color", "#ffffff")
    view.save_image(str(png), width, max(height, 100))


def main():
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    for gds in sys.argv[2:]:
        render(gds, out / (Path(gds).stem + ".png"))


if __name__ == "__main__":
    main()
