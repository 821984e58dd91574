import klayout.db as db
import klayout.lay as lay

# Layers shown, with their colours
shown = [
    ((31, 0), 0xC0E0C0), ((1, 0), 0x40A040), ((5, 0), 0xD04040), ((8, 0), 0x4060D0),
    ((10, 0), 0x9050C0), ((30, 0), 0x30A0A0), ((50, 0), 0xC08020), ((67, 0), 0x808080),
    ((36, 0), 0xE0C000), ((126, 0), 0xB06060),
]

view = lay.LayoutView()
view.load_layout(gds, False)
view.max_hier()
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
for (layer, datatype), colour in shown:
    properties = lay.LayerProperties()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 1
    view.insert_layer(view.end_layers(), properties)
view.zoom_fit()
view.save_image(png, 1200, 700)
