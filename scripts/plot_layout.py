"""Generated doc/becat_array.png: a picture of the drawn becat_array, from build/layout/becat_array.gds.

Run with a Python that has KLayout's module ($PYTHON_EXE): python scripts/plot_layout.py
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "becat_array.gds")
PNG = os.path.join(ROOT, "doc", "becat_array.png")

# SKY130 GDS layers shown, bottom to top: diffusion, tap, poly, resistor marker, li, metal1 to metal5
LAYERS = [
    ("diff", 65, 20, 0x2e8b57),
    ("tap", 65, 44, 0x9acd32),
    ("poly", 66, 20, 0xd03030),
    ("poly resistor", 66, 13, 0xff8c00),
    ("li", 67, 20, 0x8a2be2),
    ("metal1", 68, 20, 0x1e90ff),
    ("metal2", 69, 20, 0xff69b4),
    ("metal3", 70, 20, 0x20b2aa),
    ("metal4", 71, 20, 0x808000),
    ("metal5", 72, 20, 0x696969),
]
SIZE = 900


def main():
    if not os.path.exists(GDS):
        sys.exit(f"plot_layout: {GDS} is missing; run make layout")
    layout = db.Layout()
    layout.read(GDS)
    if layout.cell("becat_array") is None:
        sys.exit(f"plot_layout: {GDS} has no cell becat_array")
    view = lay.LayoutView()
    index = view.load_layout(GDS)
    view.max_hier()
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
    view.zoom_fit()
    box = layout.cell("becat_array").dbbox()
    height = max(1, int(SIZE * box.height() / box.width()))
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    view.save_image(PNG, SIZE, height)
    print(f"wrote {PNG}, {os.path.getsize(PNG)} bytes")


if __name__ == "__main__":
    main()
