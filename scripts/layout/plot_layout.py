# Layout picture from a GDS

import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 700

# Show wells, diffusion, poly, metals and MIM; hide implants and markers
shown = {
    (1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0),
    (67, 0), (126, 0), (36, 0), (25, 0), (128, 0), (14, 0),
}

# Fill the wells and the p+ implant solid, so that the substrate rings stand out
solid = {(31, 0): 0xb8e0b0, (14, 0): 0xd02020}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-font", "1")
view.load_layout(gds, True)
view.max_hier()
for layer in view.each_layer():
    key = (layer.source_layer, layer.source_datatype)
    layer.visible = key in shown
    if key in solid:
        layer.fill_color = solid[key]
        layer.frame_color = solid[key]
        layer.dither_pattern = 0

# Write the whole cell at the given width
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = int(width * box.height() / max(box.width(), 1e-9))
view.save_image(png, width, height)
print(f"plot_layout: {png}, {width} x {height} pixels")
