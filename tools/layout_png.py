#!/usr/bin/env python3
# ------------------------------------------------------------------
# layout_png.py  --  picture of a built layout for the documents
# ------------------------------------------------------------------
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20)}
CAPTION_LAYER = (255, 0)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    layout = view.active_cellview().layout()
    top = layout.top_cell()
    box = top.dbbox()

    # Caption under the drawing, on a layer of its own
    caption = layout.layer(*CAPTION_LAYER)
    text = db.DText(f"generated from {args.gds} by tools/layout_png.py", box.left, box.bottom - 3.0)
    top.shapes(caption).insert(text)
    props = lay.LayerPropertiesNode()
    props.source = f"{CAPTION_LAYER[0]}/{CAPTION_LAYER[1]}@1"
    props.frame_color = 0x000000
    view.insert_layer(view.end_layers(), props)

    # Drawing layers only, so the picture stays small
    node = view.begin_layers()
    while not node.at_end():
        current = node.current()
        if not current.has_children():
            key = (current.source_layer, current.source_datatype)
            current.visible = key in SHOWN or key == CAPTION_LAYER
        node.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "2.0")
    framed = db.DBox(box.left - 2.0, box.bottom - 6.0, box.right + 2.0, box.top + 2.0)
    view.zoom_box(framed)

    height = int(args.width * framed.height() / framed.width())
    view.save_image(args.output, args.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
