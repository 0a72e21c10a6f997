import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
OUTLINED = {(70, 20), (71, 20)}
HIDDEN = {(70, 44)}
WIDTH = 1400


def main(out):
    layout = db.Layout()
    layout.read(str(ROOT / "build/layout/hinge_sense.gds"))
    top = layout.cell("hinge_sense")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.load_layer_props(str(PROPERTIES))

    # metal 3 and 4 in outline, so that the capacitor plates do not cover the transistors
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        layer = (properties.source_layer, properties.source_datatype)
        if layer in HIDDEN:
            properties.visible = False
        if layer in OUTLINED:
            properties.dither_pattern = 1
        view.set_layer_properties(layers, properties)
        layers.next()
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    view.save_image(str(out), WIDTH, int(WIDTH * box.height() / box.width()) + 40)
    del index


if __name__ == "__main__":
    main(pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "doc/macro_layout.png")
