"""Picture of the drawn core for the documents (make layout-png).

    $PYTHON_EXE scripts/layout_png.py build/layout/core.gds doc/img/core_layout.png

Generates doc/img/core_layout.png from the GDS that `make layout` writes.
"""

import os
import struct
import sys
import zlib

import klayout.lay as lay

WIDTH = 1600
HEIGHT = 520
NOTE = {"Software": "scripts/layout_png.py (make layout-png)", "Description": "Generated from build/layout/core.gds (make layout)"}


def add_text(png, fields):
    """Write tEXt chunks after IHDR."""
    data = open(png, "rb").read()
    if data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        raise SystemExit(f"{png} is not a PNG that starts with IHDR")
    chunks = b""
    for key, value in fields.items():
        body = b"tEXt" + key.encode("latin-1") + b"\0" + value.encode("latin-1")
        chunks += struct.pack(">I", len(body) - 4) + body + struct.pack(">I", zlib.crc32(body))
    end = 8 + 12 + struct.unpack(">I", data[8:12])[0]
    open(png, "wb").write(data[:end] + chunks + data[end:])


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    add_text(png, NOTE)


if __name__ == "__main__":
    main(*sys.argv[1:3])
