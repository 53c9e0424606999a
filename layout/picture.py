import struct
import sys
import zlib

import klayout.lay as lay

LAYERS = [
    ("nwell", 64, 20, 0x9bb8d3),
    ("diffusion", 65, 20, 0x4caf50),
    ("tap", 65, 44, 0x2e7d32),
    ("poly", 66, 20, 0xe53935),
    ("poly resistor", 66, 13, 0xff8a65),
    ("local interconnect", 67, 20, 0x8e24aa),
    ("metal1", 68, 20, 0x1e88e5),
    ("metal2", 69, 20, 0xfdd835),
    ("metal3", 70, 20, 0x00acc1),
    ("mim capacitor", 89, 44, 0x6d4c41),
    ("metal4", 71, 20, 0x43a047),
]


# a tEXt chunk records the script that drew the picture
def stamp(path, text):
    data = open(path, "rb").read()
    body = b"Software\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    end_of_header = 8 + 25
    open(path, "wb").write(data[:end_of_header] + chunk + data[end_of_header:])


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if layer >= 68 else 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    stamp(png, f"layout/picture.py from {gds}")
    print(f"layout/picture.py wrote {png}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
