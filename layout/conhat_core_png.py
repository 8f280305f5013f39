"""Picture of the drawn core for the datasheet.

$PYTHON_EXE layout/conhat_core_png.py build/layout/conhat_core.gds doc/conhat_core_layout.png
"""

import os
import sys

import klayout.lay as lay

source, target = sys.argv[1:3]

view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# implants, wells and markers only hide the devices at this scale
hidden = {(64, 20), (93, 44), (94, 20), (95, 20), (81, 4), (235, 4), (64, 16), (86, 20), (66, 13)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if (props.source_layer, props.source_datatype) in hidden:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(target, 1000, 1000)
