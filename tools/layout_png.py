import pya

# SKY130 LAYERS, BOTTOM TO TOP
LAYERS = [
    ("nwell", 64, 20, 0x70b070, 1),
    ("diff", 65, 20, 0x30a030, 0),
    ("tap", 65, 44, 0x30a030, 0),
    ("poly", 66, 20, 0xd03030, 0),
    ("li1", 67, 20, 0x9a6cd8, 0),
    ("met1", 68, 20, 0x4aa0e0, 0),
    ("met2", 69, 20, 0xd0b030, 0),
    ("met3", 70, 20, 0x2040c0, 1),
    ("capm", 89, 44, 0x9db4ff, 0),
    ("met4", 71, 20, 0xff8000, 0),
    ("via4", 71, 44, 0x202020, 0),
    ("met5", 72, 20, 0xd01070, 5),
]

view = pya.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
for name, layer, datatype, color, dither in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = "%d/%d@1" % (layer, datatype)
    props.name = name
    props.fill_color = color
    props.frame_color = color
    props.dither_pattern = dither
    props.transparent = True
    view.insert_layer(view.end_layers(), props)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 800)
