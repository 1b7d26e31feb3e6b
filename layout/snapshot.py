# ------------------------------------------------------------------------------
# snapshot.py   PNG of a drawn block for the documents
# ------------------------------------------------------------------------------
# klayout -zz -rd gds=build/layout/vco_core.gds -rd png=doc/vco_core_layout.png -r layout/snapshot.py

import pya

# drawn layers worth seeing, bottom to top
SHOWN = {
    (1, 0): "Activ", (5, 0): "GatPoly", (128, 0): "PolyRes", (31, 0): "NWell", (8, 0): "Metal1",
    (10, 0): "Metal2", (30, 0): "Metal3", (50, 0): "Metal4", (67, 0): "Metal5",
    (36, 0): "MIM", (126, 0): "TopMetal1", (134, 0): "TopMetal2",
}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.max_hier()

layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    key = (props.source_layer, props.source_datatype)
    props.visible = key in SHOWN
    props.dither_pattern = 5 if key in ((126, 0), (134, 0)) else props.dither_pattern
    view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
view.save_image(png, 640, 720)
