# Layout picture
#
# Run as: klayout -zz -r scripts/layout_png.py -rd gds=GDS -rd png=PNG
import pya

SIZE = 900

# layer, datatype, colour, dither pattern (0 solid, 1 hollow, 5 sparse hatch)
STYLE = [
    (31, 0, 0x909090, 1),   # NWell
    (1, 0, 0x7fc97f, 0),    # Activ
    (5, 0, 0xd62728, 0),    # GatPoly
    (10, 0, 0xff7f0e, 0),   # Metal2
    (30, 0, 0x1f77b4, 5),   # Metal3
    (50, 0, 0x9467bd, 0),   # Metal4
    (126, 0, 0x6b4e16, 1),  # TopMetal1
]
TEXTS = [(10, 25), (50, 25), (126, 25)]

# Load the cell
view = pya.LayoutView()
view.load_layout(gds, False)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "4")
view.set_config("text-color", "#000000")

# Keep the port names of the top cell only
layout = view.active_cellview().layout()
top = view.active_cellview().cell
for cell in layout.each_cell():
    if cell.cell_index() != top.cell_index():
        for index in layout.layer_indexes():
            cell.shapes(index).clear(pya.Shapes.STexts)

# Draw the device layers under the wiring, and the port names
for layer, datatype, colour, dither in STYLE:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = dither
    properties.width = 2 if dither == 1 else 1
    view.insert_layer(view.end_layers(), properties)
for layer, datatype in TEXTS:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}"
    properties.frame_color = 0x000000
    view.insert_layer(view.end_layers(), properties)

# Fit the cell into a picture of its own aspect ratio
box = top.dbbox()
scale = SIZE / max(box.width(), box.height())
width, height = round(box.width() * scale), round(box.height() * scale)
view.resize(width, height)
view.zoom_fit()
view.save_image(png, width, height)
print(f"layout_png: wrote {png} ({width} x {height})")
