"""Picture of a drawn cell from its GDS, with the kit's KLayout layer colours."""

import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# marker and implant layers hide the drawing
HIDDEN = {(7, 0), (14, 0), (111, 0), (128, 0), (28, 0), (1, 0), (19, 0), (29, 0), (49, 0), (66, 0),
          (129, 0), (125, 0), (189, 0), (235, 0)}


def render(gds, png, width=1200):
    if not gds.is_file():
        raise FileNotFoundError(f"{gds} is missing")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        if info is not None and (info.layer, info.datatype) in HIDDEN:
            node.visible = False
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(str(png), width, height)
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args(argv)
    try:
        render(args.gds, args.png, args.width)
    except (OSError, RuntimeError) as error:
        print(f"layout_png: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
