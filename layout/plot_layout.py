# Lichen-RX layout plot

import os
import pya

gds = globals()["gds"]
png = globals().get("png", f"doc/{os.path.splitext(os.path.basename(gds))[0]}_layout.png")
width = int(globals().get("width", "900"))

# metals, MIM and the device layers, bottom first
layers = [
    ("nwell", 64, 20, "#d8d8a0"),
    ("diff", 65, 20, "#2e9e2e"),
    ("tap", 65, 44, "#7ac27a"),
    ("poly", 66, 20, "#d02020"),
    ("poly resistor", 66, 13, "#ff9090"),
    ("li", 67, 20, "#8a5cc2"),
    ("met1", 68, 20, "#3060e0"),
    ("met2", 69, 20, "#e08020"),
    ("met3", 70, 20, "#20b0b0"),
    ("mim", 89, 44, "#a0a0a0"),
    ("met4", 71, 20, "#c040c0"),
    ("met5", 72, 20, "#806020"),
]

print(f"plotting {gds} to {png}")
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.max_hier()
for name, layer, datatype, color in layers:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = int(color[1:], 16)
    props.frame_color = int(color[1:], 16)
    props.dither_pattern = 1 if layer in (64, 89) else 0
    props.transparent = layer >= 68
    view.insert_layer(view.end_layers(), props)

# keep the aspect of the cell
box = view.active_cellview().cell.dbbox()
height = max(1, int(width * box.height() / box.width()))
view.resize(width, height)
view.zoom_box(box.enlarged(1.0, 1.0))
view.save_image(png, width, height)
print(f"wrote {png}, {os.path.getsize(png)} bytes")
