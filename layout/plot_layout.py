#!/usr/bin/env python3
# ============================================================================
# plot_layout.py  Picture of the drawn core for doc/
# ============================================================================
"""Write a small PNG of the drawn core, with the kit's layer colours.

    $PYTHON_EXE layout/plot_layout.py [GDS] [PNG] [WIDTH]

Defaults: build/gds/klaro_core.gds, doc/klaro_core_layout.png, 1200 pixels wide.
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
HIDDEN = {(51, 0), (63, 0), (40, 0), (32, 0)}   # device markers, texts, substrate and buried layer


def main(argv):
    gds = Path(argv[1]) if len(argv) > 1 else ROOT / "build/gds/klaro_core.gds"
    png = Path(argv[2]) if len(argv) > 2 else ROOT / "doc/klaro_core_layout.png"
    width = int(argv[3]) if len(argv) > 3 else 1200
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if LAYERS.exists():
        view.load_layer_props(str(LAYERS))
    view.max_hier()
    layout = view.cellview(0).layout()
    for props in view.each_layer():
        index = props.layer_index()
        info = layout.get_info(index) if index >= 0 else None
        props.visible = bool(info) and (info.layer, info.datatype) not in HIDDEN and not layout.cell(view.cellview(0).cell_index).bbox_per_layer(index).empty()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(1, round(width * box.height() / box.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    print(f"wrote {png}")


if __name__ == "__main__":
    main(sys.argv)
