"""Layout pictures in the kit's colours"""

import os
import struct
import zlib
from pathlib import Path


def kit_view(gds):
    """A KLayout view of the whole GDS, every level shown, in the kit's layer colours where the
    kit's layer properties are found."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.exists():
        view.load_layer_props(str(properties))
    else:
        print(f"no {properties}: the picture takes KLayout's default colours")
    view.max_hier()
    view.zoom_fit()
    return view


def tag_png(png, text):
    """Name the generator in a PNG text chunk, after the signature and the header chunk."""
    data = Path(png).read_bytes()
    body = b"Comment\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    Path(png).write_bytes(data[:33] + chunk + data[33:])
