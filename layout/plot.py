import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
CELLS = ("hs_ota", "hs_switches")
SPACING = 10.0
HIDDEN = {(70, 20), (70, 44), (71, 20)}


def main(out):
    # BOTH CELLS SIDE BY SIDE
    layout = db.Layout()
    top = layout.create_cell("core")
    x = 0.0
    for name in CELLS:
        part = db.Layout()
        part.read(str(ROOT / "build/layout" / f"{name}.gds"))
        source = part.top_cell()
        box = source.dbbox()
        cell = layout.create_cell(name)
        cell.copy_tree(source)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + SPACING

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.load_layer_props(str(PROPERTIES))

    # capacitor plates as outlines, so the transistors under them show
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        if (properties.source_layer, properties.source_datatype) in HIDDEN:
            properties.visible = False
            view.set_layer_properties(layers, properties)
        layers.next()
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    width = 1600
    view.save_image(str(out), width, int(width * box.height() / box.width()) + 40)
    del index


if __name__ == "__main__":
    main(pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "doc/core_layout.png")
