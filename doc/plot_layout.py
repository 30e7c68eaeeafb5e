# Generates doc/pa_core_layout.png from build/gds/pa_core.gds (make layout first).
# Run with `make layout-plot`; colours are the PDK's KLayout layer properties.
import os
import sys

import klayout.db as db
import klayout.lay as lay

# layers shown; implants and markers other than the thick-oxide one are left out
SHOWN = {(64, 20), (75, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main(gds="build/gds/pa_core.gds", png="doc/pa_core_layout.png", width="1400"):
    width = int(width)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.2")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))

    layout = view.cellview(0).layout()
    labels = {(67, 5), (68, 5), (69, 5), (70, 5), (71, 5)}
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        spec = (props.source_layer, props.source_datatype)
        props.visible = spec in SHOWN or spec in labels
        node.next()

    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width()) + 40
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:])
