import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech",
                                "sky130A.lyp")
CAPTION_LAYER = (250, 0)


def caption(layout, cell, text, box):
    """Draws the caption as polygons under the layout, so it shows at any zoom."""
    height = box.height() * 0.05
    generator = db.TextGenerator.default_generator()
    region = generator.text(text, layout.dbu, height / generator.dheight())
    shift = db.Trans(int(box.left / layout.dbu), int((box.bottom - 2.0 * height) / layout.dbu))
    cell.shapes(layout.layer(*CAPTION_LAYER)).insert(region.transformed(shift))


def main():
    parser = argparse.ArgumentParser(description="Renders a layout to a PNG with a caption that names its source.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=2400)
    parser.add_argument("--caption", default="")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"no layout at {args.gds}")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    layout = view.cellview(0).layout()
    top = layout.top_cell()
    box = top.dbbox()
    if args.caption:
        caption(layout, top, args.caption, box)
        properties = lay.LayerPropertiesNode()
        properties.source = f"{CAPTION_LAYER[0]}/{CAPTION_LAYER[1]}@1"
        properties.fill_color = properties.frame_color = 0x000000
        properties.dither_pattern = 0
        view.insert_layer(view.end_layers(), properties)
        box = top.dbbox()

    view.zoom_box(box.enlarged(2.0, 2.0))
    height = int(args.width * (box.height() + 4.0) / (box.width() + 4.0))
    view.save_image_with_options(args.png, args.width, height)


if __name__ == "__main__":
    main()
