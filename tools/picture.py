"""Draws a PNG of a built cell with KLayout and the kit's layer colours."""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

from flupa.rules import Kit

SHOWN = ["NWell", "pSD", "Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        print(f"picture: no file {args.gds}", file=sys.stderr)
        return 2
    kit = Kit()
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    view.load_layer_props(str(kit.layer_file))
    wanted = {kit.layer(name) for name in SHOWN} | {kit.layer(name, "text") for name in ("Metal1", "Metal2")}
    iterator = view.begin_layers()
    while not iterator.at_end():
        properties = iterator.current()
        properties.visible = (properties.source_layer, properties.source_datatype) in wanted
        view.set_layer_properties(iterator, properties)
        iterator.next()
    view.max_hier()
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox().enlarged(0.2, 0.2)
    view.zoom_box(box)
    height = int(args.width * box.height() / box.width())
    view.save_image_with_options(args.png, args.width, height, 1, 2, 0, box, False)
    return 0


if __name__ == "__main__":
    sys.exit(main())
