import argparse
import os
import re
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
COLOURS = {"M1": 0x808080, "M2": 0x3070ff, "M3": 0xff5030, "M4": 0x30c030, "M5": 0xe040e0, "M6": 0x30d0d0,
           "M7": 0xf0e030}
METAL = re.compile(r"\s(M[1-7]) drawing$")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--pixels", type=int, default=600)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    # Routing metals only, in solid colours; the kit's stipples wash out at this scale
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        metal = METAL.search(properties.name)
        properties.visible = bool(metal)
        if metal:
            properties.fill_color = properties.frame_color = COLOURS[metal.group(1)]
            properties.dither_pattern = 0
        view.set_layer_properties(layer, properties)
        layer.next()

    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(str(args.png), args.pixels, args.pixels)


if __name__ == "__main__":
    main()
