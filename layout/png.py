import pya

# layer, datatype, fill colour, dither pattern (0 solid, 1 hollow, others hatched)
STYLE = [
    (31, 0, 0xc8e6c9, 1, "NWell"),
    (1, 0, 0x2e7d32, 5, "Activ"),
    (5, 0, 0xd32f2f, 5, "GatPoly"),
    (128, 0, 0x6d4c41, 2, "PolyRes"),
    (8, 0, 0x1565c0, 9, "Metal1"),
    (10, 0, 0x8e24aa, 10, "Metal2"),
    (30, 0, 0x00897b, 11, "Metal3"),
    (50, 0, 0xef6c00, 12, "Metal4"),
    (67, 0, 0x757575, 13, "Metal5"),
    (36, 0, 0xfbc02d, 1, "MIM"),
    (126, 0, 0xe91e63, 14, "TopMetal1"),
]

view = pya.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
for layer, datatype, colour, dither, name in STYLE:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = dither
    node.width = 1
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options(png, 1000, 880, 0, 0, 0, pya.DBox(), False)
