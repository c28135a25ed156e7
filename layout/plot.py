import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype, colour and pattern, bottom to top
LAYERS = [
    ((64, 20), "#c8c8c8", 0),   # nwell
    ((65, 20), "#3cb44b", 0),   # diffusion
    ((66, 20), "#e6194b", 0),   # poly
    ((67, 20), "#911eb4", 0),   # li
    ((68, 20), "#4363d8", 0),   # met1
    ((69, 20), "#f58231", 0),   # met2
    ((70, 20), "#42d4f4", 0),   # met3
    ((71, 20), "#f032e6", 0),   # met4
    ((89, 44), "#808000", 0),   # MIM top plate
]

if len(sys.argv) != 3:
    sys.exit("usage: plot.py LAYOUT.gds OUT.png")
gds_path, png_path = sys.argv[1], sys.argv[2]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
cell_view = view.load_layout(gds_path)
layout = view.cellview(cell_view).layout()
if layout.top_cell() is None:
    sys.exit(f"plot.py: {gds_path} has no top cell")
view.max_hier()

for (layer, datatype), colour, pattern in LAYERS:
    if layout.find_layer(layer, datatype) is None:
        continue
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = int(colour[1:], 16)
    properties.frame_color = int(colour[1:], 16)
    properties.dither_pattern = pattern
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)

view.zoom_fit()
view.save_image(png_path, 1200, 900)
print(f"wrote {png_path}")
