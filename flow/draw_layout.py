#!/usr/bin/env python3
"""Picture of the routed logic from the flow's GDS, drawn with KLayout"""

import argparse
import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/flow/results/asap7/recolo_logic/base/6_final.gds"
PICTURE = ROOT / "doc/logic_layout.png"
GENERATOR = "flow/draw_layout.py"

# asap7 GDS numbers of M1 to M7 with their colours, and the vias between them
METALS = {19: 0x4060ff, 20: 0xff4040, 30: 0x40d040, 40: 0xffd020, 50: 0xe040e0, 60: 0x40e0e0, 70: 0xff9020}
VIAS = {21, 25, 35, 45, 55, 65}


def say(text):
    print(f"draw_layout: {text}", file=sys.stderr, flush=True)


def with_text(png, entries):
    """The PNG with tEXt chunks after its header chunk."""
    signature, rest = png[:8], png[8:]
    if signature != b"\x89PNG\r\n\x1a\n":
        raise ValueError("KLayout did not return a PNG")
    header_length = struct.unpack(">I", rest[:4])[0]
    header_end = 12 + header_length
    chunks = b""
    for key, value in entries.items():
        body = key.encode("latin-1") + b"\0" + value.encode("latin-1")
        chunks += struct.pack(">I", len(body)) + b"tEXt" + body
        chunks += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    return signature + rest[:header_end] + chunks + rest[header_end:]


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--out", default=str(PICTURE))
    parser.add_argument("--size", type=int, default=900, help="picture width and height in pixels")
    args = parser.parse_args(arguments)
    gds = Path(args.gds)
    if not gds.is_file():
        print(f"draw_layout: no GDS at {gds}; run flow/run_flow.sh first", file=sys.stderr)
        return 1
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        print("draw_layout: FLOW_HOME is not set", file=sys.stderr)
        return 1
    layers = Path(flow_home) / "platforms/asap7/KLayout/asap7.lyp"

    # load the layout with the platform's layer colours
    say(f"reading {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    if layers.is_file():
        view.load_layer_props(str(layers))
    else:
        say(f"no layer properties at {layers}, drawing with KLayout's own colours")

    # show the routing layers only, since the front-end layers cover the picture
    shown = 0
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        number = properties.source_layer
        visible = properties.source_datatype == 0 and (number in METALS or number in VIAS)
        properties.visible = visible
        if visible:
            colour = METALS.get(number, 0xffffff)
            properties.fill_color = colour
            properties.frame_color = colour
        view.set_layer_properties(layer, properties)
        shown += visible
        layer.next()
    if shown == 0:
        print("draw_layout: no routing layer is listed in the layer properties", file=sys.stderr)
        return 1
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # render, then name the generator in the picture
    pixels = view.get_pixels_with_options(args.size, args.size, 1, 1, 0.0)
    layout = view.active_cellview().layout()
    top = layout.top_cell()
    box = top.dbbox()
    png = with_text(pixels.to_png_data(), {
        "Software": GENERATOR,
        "Description": f"{top.name} routed by the stock OpenROAD flow on asap7, "
                       f"{box.width():.2f} um x {box.height():.2f} um, from {gds.name}",
    })
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_bytes(png)
    say(f"wrote {out} ({len(png) // 1024} kB, {top.name} {box.width():.2f} x {box.height():.2f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
