import argparse
import os
import struct
import zlib
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# klayout's python module renders without a display; run it with $PYTHON_EXE
parser = argparse.ArgumentParser(description="renders the core layout to a png")
parser.add_argument("gds", nargs="?", default=ROOT / "build/gds/kanuka_active_diode.gds", type=Path)
parser.add_argument("png", nargs="?", default=ROOT / "doc/kanuka_active_diode_layout.png", type=Path)
parser.add_argument("--width", type=int, default=480)
args = parser.parse_args()

view = lay.LayoutView()
view.load_layout(str(args.gds), True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")

# the thick-oxide marker covers the whole cell and would hide the rest
layers = view.begin_layers()
while not layers.at_end():
    if layers.current().source_layer == 75:
        properties = layers.current().dup()
        properties.visible = False
        view.set_layer_properties(layers, properties)
    layers.next()
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(2, 2)
height = round(args.width * box.height() / box.width())
view.save_image_with_options(str(args.png), args.width, height, 0, 1, 0, box, False)

# a text chunk before the end chunk names the generator
note = f"Software\0layout/render_layout.py, from {args.gds.name} by KLayout".encode()
chunk = struct.pack(">I", len(note)) + b"tEXt" + note + struct.pack(">I", zlib.crc32(b"tEXt" + note))
image = args.png.read_bytes()
args.png.write_bytes(image[:-12] + chunk + image[-12:])
print(f"{args.png}: rendered from {args.gds} by {Path(__file__).name}")
