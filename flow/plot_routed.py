import argparse
import os
import re
from pathlib import Path

import klayout.db as db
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
    parser.add_argument("--label", required=True, help="the run that made the layout")
    parser.add_argument("--scale", type=float, default=10.0, help="length of the scale bar in um")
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

    # SCALE BAR AND TITLE
    # Rulers below and above the die carry the scale and the run's name, so the plot stands on its own.
    box = view.active_cellview().layout().top_cell().dbbox()
    margin = 0.06 * box.height()
    scale = lay.Annotation()
    scale.style = lay.Annotation.StyleRuler
    scale.outline = lay.Annotation.OutlineDiag
    scale.p1 = db.DPoint(box.left, box.bottom - margin)
    scale.p2 = db.DPoint(box.left + args.scale, box.bottom - margin)
    scale.fmt = f"{args.scale:g} um"
    view.insert_annotation(scale)
    title = lay.Annotation()
    title.style = lay.Annotation.StyleLine
    title.outline = lay.Annotation.OutlineDiag
    title.p1 = db.DPoint(box.left, box.top + margin)
    title.p2 = db.DPoint(box.right, box.top + margin)
    title.fmt = f"routed logic, M1 to M7, {box.width():.1f} x {box.height():.1f} um, {args.label}"
    view.insert_annotation(title)
    view.set_config("ruler-color", "#ffffff")

    view.zoom_box(box.enlarged(margin, 2.5 * margin))
    view.save_image(str(args.png), args.pixels, args.pixels)


if __name__ == "__main__":
    main()
