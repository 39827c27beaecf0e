"""Renders build/gds/integrator_core.gds into doc/integrator_core.png with the kit's layer colours."""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# the wiring and plates, without the implant and marker layers that hide the array
SHOWN = {(1, 0), (8, 0), (10, 0), (30, 0), (50, 0), (36, 0), (134, 0), (33, 0)}
OUTLINED = {(36, 0), (134, 0)}


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(PDK / "libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current().dup()
        source = properties.source_layer, properties.source_datatype
        properties.visible = source in SHOWN
        if source in OUTLINED:
            properties.dither_pattern = 1
            properties.width = 2
        view.set_layer_properties(layer, properties)
        layer.next()
    view.zoom_fit()
    view.save_image_with_options(str(png), 1000, 560, 1, 2, 0, db.DBox(), False)


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/integrator_core.gds",
         Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/integrator_core.png")
