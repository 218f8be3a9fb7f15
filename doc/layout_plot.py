"""Draws doc/vco_core_layout.png from the GDS that Magic writes of build/layout/vco_core.mag."""
import os
import subprocess
import sys

import klayout.db as db
import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
GDS = "build/layout/vco_core.gds"

# layer, purpose and fill colour, lowest first
LAYERS = [
    ((64, 20), 0xc0c0ff),  # nwell
    ((65, 20), 0x40c040),  # diff
    ((66, 20), 0xff4040),  # poly
    ((67, 20), 0x8080ff),  # li
    ((68, 20), 0x4080ff),  # met1
    ((69, 20), 0xff80ff),  # met2
    ((70, 20), 0x40ffff),  # met3
    ((89, 44), 0xffff40),  # capm
    ((71, 20), 0xffa040),  # met4
]


def write_gds():
    script = "addpath build/layout\nload vco_core\ngds write %s\nquit -noprompt\n" % GDS
    rc = os.path.join(PDK_ROOT, "sky130A/libs.tech/magic/sky130A.magicrc")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc],
                   input=script, text=True, check=True, capture_output=True)


def main(out="doc/vco_core_layout.png"):
    write_gds()
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.clear_layers()
    for (layer, purpose), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = "%d/%d" % (layer, purpose)
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 2
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, 900, 900)


if __name__ == "__main__":
    main(*sys.argv[1:])
