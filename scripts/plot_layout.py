#!/usr/bin/env python3
"""Draw the modulator core layout as a PNG."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/modulator.gds"
OUT = "doc/modulator_layout.png"
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Layers shown, as GDS layer/datatype: wells, diffusion, poly, the metals and the MIM
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20),
         (70, 20), (71, 20), (89, 44), (75, 20)}


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else GDS
    out = sys.argv[2] if len(sys.argv) > 2 else OUT
    print(f"reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    if os.path.exists(LAYERS):
        view.load_layer_props(LAYERS)

    # Hide markers and implants so that the devices and wires stay readable
    layout = view.cellview(0).layout()
    for props in view.each_layer():
        info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
        props.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.zoom_fit()

    print(f"writing {out}")
    view.save_image_with_options(out, 1200, 1000, 0, 0, 0, db.DBox(), False)
    print(f"{out}: {os.path.getsize(out) // 1024} kB")


if __name__ == "__main__":
    main()
