# Writes a PNG picture of a GDS layout (doc/core_layout.png for the core), headless.
# Usage: $PYTHON_EXE layout/render.py LAYOUT.gds PICTURE.png

import os
import sys

import klayout.lay as lay

WIDTH = 1200

# Marker and implant layers hide the metal, so only these are shown
SHOWN = {
    (1, 0),    # Activ
    (5, 0),    # GatPoly
    (31, 0),   # NWell
    (8, 0),    # Metal1
    (10, 0),   # Metal2
    (30, 0),   # Metal3
    (50, 0),   # Metal4
    (67, 0),   # Metal5
}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: render.py LAYOUT.gds PICTURE.png")
    layout_path, picture_path = sys.argv[1:]
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(layout_path, True)
    if os.path.exists(properties):
        view.load_layer_props(properties)
    else:
        view.add_missing_layers()

    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = max(1, int(WIDTH * box.height() / box.width()))
    view.save_image_with_options(picture_path, WIDTH, height, 0, 1, 0, box, False)


if __name__ == "__main__":
    main()
