# Writes doc/CELL_layout.png from build/layout/CELL.gds (run by make layout-png)
import struct
import sys
import zlib

import klayout.lay as lay

gds, png = sys.argv[1:3]

# GDS layer, colour
layers = [
    ((64, 20), 0x4060ff),   # nwell
    ((65, 20), 0x30c030),   # diff
    ((66, 20), 0xe03030),   # poly
    ((67, 20), 0xa0a0ff),   # li
    ((68, 20), 0x4090e0),   # met1
    ((69, 20), 0xe0a020),   # met2
    ((70, 20), 0x40c0c0),   # met3
    ((89, 44), 0xc040c0),   # capm
    ((71, 20), 0x806040),   # met4
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
cell_view = view.active_cellview()
layout = cell_view.layout()
for (layer, datatype), colour in layers:
    node = lay.LayerProperties()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 5
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()

# 700 pixels on the longer side, the other in proportion
box = layout.top_cell().bbox()
scale = 700 / max(box.width(), box.height())
view.save_image(png, max(100, round(box.width() * scale)), max(100, round(box.height() * scale)))

# say in the file what drew it
text = f"Comment\0Drawn by layout/png.py from {gds} (make layout-png)".encode()
chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
with open(png, "rb") as file:
    data = file.read()
end_of_header = 8 + 25
with open(png, "wb") as file:
    file.write(data[:end_of_header] + chunk + data[end_of_header:])
