# ----------------------------------------------------------------------------
# plot_layout.py  Picture of the drawn relaxation core
# ----------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

WIDTH = 1600

# Layers shown; implants, vias and markers are hidden
SHOWN = ["64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "89/44", "71/20"]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    layer_file = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech",
                              "sky130A.lyp")
    if os.path.exists(layer_file):
        view.load_layer_props(layer_file)
    view.max_hier()
    entry = view.begin_layers()
    while not entry.at_end():
        properties = entry.current().dup()
        properties.visible = properties.source.split("@")[0].strip() in SHOWN
        view.set_layer_properties(entry, properties)
        entry.next()
    view.zoom_fit()
    box = view.cellview(0).cell.dbbox()
    view.save_image(png, WIDTH, int(WIDTH * box.height() / box.width() * 1.08) + 20)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
