import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# layers worth seeing at cell scale; implants and markers hide the devices
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20),
         (69, 20), (70, 20), (71, 20), (89, 44)}


def render(name, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(ROOT / "build" / "gds" / f"{name}.gds"), True)
    view.load_layer_props(str(PROPERTIES))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box.enlarged(2, 2))
    out = ROOT / "doc" / "img" / f"layout_{name}.png"
    view.save_image(str(out), width, max(height, 100))
    print(out)


if __name__ == "__main__":
    for name in sys.argv[1:]:
        render(name)
