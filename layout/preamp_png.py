"""Generates doc/preamp_layout.png from build/layout/preamp.gds.

Run with $PYTHON_EXE layout/preamp_png.py, or klayout -zz -r layout/preamp_png.py, after make layout.
"""

import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "preamp.gds"
PNG = ROOT / "doc" / "preamp_layout.png"
LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# implants, wells and markers hide the devices at this size
HIDDEN = {(64, 20), (64, 16), (64, 5), (65, 44), (93, 44), (94, 20), (95, 20), (81, 4), (235, 4), (236, 0), (122, 16)}


def main():
    if not GDS.is_file():
        sys.exit(f"error: {GDS} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(PNG), 560, 1500)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
