#!/usr/bin/env python3
# ============================================================================
# plot_layout.py  Picture of the drawn blocks for doc/
# ============================================================================
"""Write one PNG of the drawn blocks side by side at one scale, each named
with its size and area, in the kit's layer colours.

    $PYTHON_EXE layout/plot_layout.py [PNG] [WIDTH]

Defaults: doc/klaro_layout.png, 1600 pixels wide. The blocks are read from
build/gds/.
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
HIDDEN = {(51, 0), (63, 0), (40, 0), (32, 0)}   # device markers, texts, substrate and buried layer
BLOCKS = ("klaro_core", "klaro_ref", "klaro_amp", "klaro_restore")
CAPTION = (255, 0)                               # a layer that the kit does not use
GAP, TEXT_HEIGHT = 12.0, 5.0                     # um


def combined(blocks):
    """A layout holding each block's GDS, placed left to right on one baseline, with its caption drawn below."""
    layout = db.Layout()
    top = layout.create_cell("klaro_blocks")
    caption = layout.layer(*CAPTION)
    writer = db.TextGenerator.default_generator()
    x = 0.0
    for block in blocks:
        source = db.Layout()
        source.read(str(ROOT / "build/gds" / f"{block}.gds"))
        cell = layout.create_cell(block)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        text = f"{block}  {box.width():.1f} x {box.height():.1f} um  {box.width() * box.height():.0f} um2"
        region = writer.text(text, layout.dbu, TEXT_HEIGHT / writer.dheight())
        top.shapes(caption).insert(region.moved(db.DVector(x, -2 * TEXT_HEIGHT).to_itype(layout.dbu)))
        x += max(box.width(), region.bbox().width() * layout.dbu) + GAP
    return layout


def main(argv):
    png = Path(argv[1]) if len(argv) > 1 else ROOT / "doc/klaro_layout.png"
    width = int(argv[2]) if len(argv) > 2 else 1600
    layout = combined(BLOCKS)
    view = lay.LayoutView()
    index = view.create_layout(False)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell_name = "klaro_blocks"
    if LAYERS.exists():
        view.load_layer_props(str(LAYERS))
    view.max_hier()
    shown = view.cellview(index).layout()
    for props in view.each_layer():
        info = shown.get_info(props.layer_index()) if props.layer_index() >= 0 else None
        props.visible = bool(info) and (info.layer, info.datatype) not in HIDDEN
    words = lay.LayerProperties()
    words.source = f"{CAPTION[0]}/{CAPTION[1]}"
    words.fill_color = words.frame_color = 0x000000
    words.dither_pattern = 0
    view.insert_layer(view.end_layers(), words)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = shown.top_cell().dbbox()
    height = max(1, round(width * box.height() / box.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    print(f"wrote {png}")


if __name__ == "__main__":
    main(sys.argv)
