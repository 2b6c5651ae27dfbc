# klayout -zz -r layout/render.py -rd gds=build/gds/sigil_ota.gds -rd png=doc/plots/sigil_ota_layout.png
import struct
import zlib

import pya

# COLOURS
STYLE = [
    ((64, 20), 0xc8c8c8, 1),   # nwell
    ((65, 20), 0x2e9e3e, 0),   # diff
    ((65, 44), 0x8fcf6f, 0),   # tap
    ((125, 44), 0xe0b040, 2),  # lvtn
    ((66, 20), 0xd03030, 0),   # poly
    ((68, 20), 0x3070e0, 5),   # met1
    ((69, 20), 0xd060b0, 5),   # met2
    ((70, 20), 0x20a0a0, 5),   # met3
    ((89, 44), 0xe08020, 1),   # capm
    ((71, 20), 0x8050c0, 5),   # met4
]

view = pya.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
for (layer, datatype), colour, pattern in STYLE:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(png, 400, int(400 * box.height() / box.width()))

# SOURCE NOTE
# A tEXt chunk after the header names the script that drew the picture.
with open(png, "rb") as handle:
    data = handle.read()
payload = b"Comment\0Drawn by layout/render.py from " + gds.encode()
chunk = struct.pack(">I", len(payload)) + b"tEXt" + payload
chunk += struct.pack(">I", zlib.crc32(b"tEXt" + payload) & 0xFFFFFFFF)
header_end = 8 + 25
with open(png, "wb") as handle:
    handle.write(data[:header_end] + chunk + data[header_end:])
