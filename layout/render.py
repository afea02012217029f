"""Picture of a GDS for the docs, in the kit's layer colours, without the implant layers."""
import os
import sys

import klayout.db as kdb
import klayout.lay as klay

HIDDEN = {(14, 0), (7, 0), (111, 0), (28, 0), (44, 0), (52, 0), (1, 0)}


def main(gds, png, width=1000):
    view = klay.LayoutView()
    view.load_layout(gds, True)
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.exists(props):
        sys.exit(f"no layer properties at {props}")
    view.load_layer_props(props)
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = round(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render.py GDS PNG")
    main(*sys.argv[1:])
