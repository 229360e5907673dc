"""Picture of a drawn cell from its GDS, in the kit's layer colours."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
# fill, implant and marker layers hide the devices at this scale
HIDDEN = {(189, 4), (14, 0), (31, 0), (7, 0), (44, 0), (63, 0), (235, 4)}


def draw(gds, png, width=450):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    return box


def main():
    if len(sys.argv) != 3:
        print("usage: layout.py CELL.gds PICTURE.png", file=sys.stderr)
        return 2
    box = draw(sys.argv[1], sys.argv[2])
    print(f"{sys.argv[2]}: {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
