# =============================================================================
# layout_png.py -- picture of the drawn DAC for the datasheet
# =============================================================================
"""Generates doc/figures/hilweigh_cdac_layout.png from build/layout/hilweigh_cdac.gds.

Run from the project root after make layout:
    klayout -zz -r tools/layout_png.py
"""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

GDS    = Path("build/layout/hilweigh_cdac.gds")
OUTPUT = Path("doc/figures/hilweigh_cdac_layout.png")
WIDTH  = 900

# GDS layer, colour
LAYERS = [
    ((68, 20), 0x3050e0),                # met1
    ((69, 20), 0xd040d0),                # met2
    ((70, 20), 0x20a0a0),                # met3
    ((89, 44), 0xe0a020),                # capm
    ((71, 20), 0xe03030),                # met4
    ((64, 20), 0x60c060),                # nwell
]


def main():
    if not GDS.is_file():
        sys.exit(f"layout_png: {GDS} is missing, run make layout first")
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    if top is None or top.name != "hilweigh_cdac":
        sys.exit("layout_png: the GDS has no hilweigh_cdac top cell")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(GDS), True)
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()

    box = top.dbbox()
    height = int(WIDTH * box.height() / box.width())
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(OUTPUT), WIDTH, height)
    print(f"layout_png: wrote {OUTPUT}, {box.width():.1f} um by {box.height():.1f} um")


main()
