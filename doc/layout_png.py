import klayout.lay as lay

LAYERS = [
    ("met2", 69, 20, 0x4060c0, 5),
    ("met3", 70, 20, 0x30a050, 9),
    ("capm", 89, 44, 0xd07020, 1),
    ("via3", 70, 44, 0x202020, 0),
    ("met4", 71, 20, 0xb03090, 5),
]

view = lay.LayoutView()
view.load_layout("build/gds/cdac.gds", False)
view.clear_layers()
for name, layer, datatype, color, pattern in LAYERS:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.name = name
    node.fill_color = color
    node.frame_color = color
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image("doc/cdac_layout.png", 720, 1000)
