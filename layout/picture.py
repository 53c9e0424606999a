import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# layer colours of the drawn layers, the rest hidden
colours = {
    (64, 20): 0x9cc3e6,
    (65, 20): 0x5dbb63,
    (66, 20): 0xd9534f,
    (67, 20): 0x8e6bbf,
    (68, 20): 0x3a6fd8,
    (69, 20): 0xe0a030,
    (70, 20): 0x40b0b0,
}

patterns = {64: 1, 65: 0, 66: 0, 67: 3, 68: 9, 69: 5, 70: 13}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
cell = view.cellview(0)
layout = cell.layout()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    colour = colours.get((info.layer, info.datatype))
    if colour is None:
        continue
    props = lay.LayerPropertiesNode()
    props.source = f"{info.layer}/{info.datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = patterns.get(info.layer, 0)
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image(png, 420, 900)
print(f"wrote {png}")
