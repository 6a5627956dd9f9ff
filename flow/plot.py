"""Writes doc/becat_ctrl.png, the picture of the routed becat_ctrl, from the stock flow's GDS.

Run with a Python that has KLayout's module ($PYTHON_EXE), after make flow: python flow/plot.py
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "flow_work", "results", "sky130hd", "becat_ctrl", "base", "6_final.gds")
PNG = os.path.join(ROOT, "doc", "becat_ctrl.png")
TOP = "becat_ctrl"

# SKY130 GDS layers shown, bottom to top: diffusion, poly, li, metal1 to metal5
LAYERS = [
    ("diff", 65, 20, 0x2e8b57),
    ("poly", 66, 20, 0xd03030),
    ("li", 67, 20, 0x8a2be2),
    ("metal1", 68, 20, 0x1e90ff),
    ("metal2", 69, 20, 0xff69b4),
    ("metal3", 70, 20, 0x20b2aa),
    ("metal4", 71, 20, 0x808000),
    ("metal5", 72, 20, 0x696969),
]
SIZE = 600


def main():
    if not os.path.exists(GDS):
        sys.exit(f"plot: {GDS} is missing; run make flow")
    layout = db.Layout()
    layout.read(GDS)
    if layout.cell(TOP) is None:
        sys.exit(f"plot: {GDS} has no cell {TOP}")
    view = lay.LayoutView()
    index = view.load_layout(GDS)
    view.max_hier()
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 1 if layer in (71, 72) else 0
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = layout.cell(TOP).dbbox()
    height = max(1, int(SIZE * box.height() / box.width()))
    view.save_image(PNG, SIZE, height)
    print(f"wrote {PNG}, {os.path.getsize(PNG)} bytes")


if __name__ == "__main__":
    main()
