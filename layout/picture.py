# generates doc/core_layout.png from build/layout/core.gds
# klayout -zz -r layout/picture.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png
import pya

LAYERS = {
    (1, 0): ("#2e8b57", "Activ"),
    (5, 0): ("#d62728", "GatPoly"),
    (8, 0): ("#1f77b4", "Metal1"),
    (10, 0): ("#9467bd", "Metal2"),
    (30, 0): ("#ff7f0e", "Metal3"),
    (50, 0): ("#8c564b", "Metal4"),
    (67, 0): ("#bcbd22", "Metal5"),
    (36, 0): ("#17becf", "MIM"),
    (126, 0): ("#7f7f7f", "TopMetal1"),
    (128, 0): ("#e377c2", "PolyRes"),
}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.max_hier()
for (layer, datatype), (color, name) in LAYERS.items():
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.name = name
    node.fill_color = int(color[1:], 16)
    node.frame_color = int(color[1:], 16)
    node.dither_pattern = 1 if layer in (36, 126, 67) else 0
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()
box = view.cellview(index).cell.dbbox()
width = 480
view.save_image(png, width, int(width * box.height() / box.width()))
