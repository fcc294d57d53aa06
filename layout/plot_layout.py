"""Render build/gds/dynamp.gds to a PNG with the KLayout view."""

import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200

# layers shown, drawing purpose only
shown = {
    (64, 20): "nwell",
    (65, 20): "diff",
    (66, 20): "poly",
    (67, 20): "li1",
    (68, 20): "met1",
    (69, 20): "met2",
    (70, 20): "met3",
}
colors = {
    "nwell": 0xC0C0C0,
    "diff": 0x00A000,
    "poly": 0xD00000,
    "li1": 0x8060FF,
    "met1": 0x2060FF,
    "met2": 0xE0A000,
    "met3": 0xA000A0,
}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), name in shown.items():
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colors[name]
    props.frame_color = colors[name]
    props.dither_pattern = 0 if name == "nwell" else 5
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
bbox = view.active_cellview().cell.dbbox()
height = int(width * bbox.height() / bbox.width())
view.save_image(png, width, height)
