import os
import struct
import zlib

import pya

PICTURE = "doc/layout.png"
HIDDEN = {"Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "Vmim", "TEXT", "HeatTrans", "HeatRes", "Substrate"}

view = pya.LayoutView()
view.load_layout("build/layout/lna.gds", "sg13g2")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = props.source_layer >= 0 and props.name.split(".")[0] not in HIDDEN \
        and props.name.endswith(".drawing")
    view.set_layer_properties(layer, props)
    layer.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(PICTURE, 900, 800)

# name the generator in a text chunk after the header
with open(PICTURE, "rb") as file:
    data = file.read()
text = b"Software\0layout/plot.py from build/layout/lna.gds, drawn by layout/lna.py"
chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
with open(PICTURE, "wb") as file:
    file.write(data[:33] + chunk + data[33:])
