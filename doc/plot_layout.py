#!/usr/bin/env python3
import os
import sys

import klayout.lay as lay

# Implants and pin shapes are left out: they hide the devices at this scale.
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main(gds, png, width=1800, height=560):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))

    # LAYERS SHOWN
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(layers, props)
        layers.next()

    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
