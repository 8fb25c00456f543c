#!/usr/bin/env python3
"""Render a GDS cell to a PNG"""
import argparse
import os
import struct
import sys
import zlib
from pathlib import Path

# The klayout module lives in $PYTHON_EXE's environment, not necessarily in the caller's.
try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    python = os.environ.get("PYTHON_EXE")
    if python and Path(python).resolve() != Path(sys.executable).resolve():
        os.execv(python, [python, *sys.argv])
    raise SystemExit("render_layout: the klayout module is missing; run this with $PYTHON_EXE")

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYER_PROPERTIES = PDK_ROOT / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# implants, markers and text purposes would hide the drawing
HIDDEN = {(93, 44), (94, 20), (95, 20), (86, 20), (66, 13), (67, 5), (68, 5), (69, 5), (70, 5), (71, 5)}


def stamp(png, text):
    """Name the generator in a tEXt chunk right after the PNG header."""
    data = Path(png).read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        raise SystemExit(f"render_layout: {png} is not a PNG")
    end_of_header = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
    body = b"Software\x00" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    Path(png).write_bytes(data[:end_of_header] + chunk + data[end_of_header:])


def render(gds, png, width, cell=None):
    if not Path(gds).is_file():
        raise SystemExit(f"render_layout: {gds} does not exist")
    if not LAYER_PROPERTIES.is_file():
        raise SystemExit(f"render_layout: {LAYER_PROPERTIES} does not exist")

    # load the layout with the kit's colours
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    layout = view.cellview(0).layout()
    if cell is not None:
        if not layout.has_cell(cell):
            raise SystemExit(f"render_layout: {gds} has no cell {cell}")
        view.cellview(0).cell_name = cell
    top = view.cellview(0).cell
    if top is None or top.bbox().empty():
        raise SystemExit(f"render_layout: {gds} has no drawn top cell")
    view.max_hier()

    # show only the drawn layers that are in the cell
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        if info is None or (info.layer, info.datatype) in HIDDEN:
            node.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # size the picture to the cell's aspect ratio
    box = top.dbbox()
    margin = box.width() * 0.01
    height = max(60, int(round(width * (box.height() + 2 * margin) / (box.width() + 2 * margin))))
    view.zoom_box(db.DBox(box.left - margin, box.bottom - margin, box.right + margin, box.top + margin))
    print(f"render_layout: {top.name} {box.width():.2f} x {box.height():.2f} um to {png} at {width} x {height} px")
    view.save_image_with_options(str(png), width, height, 0, 0, 0, db.DBox(), False)
    stamp(png, f"tools/render_layout.py from {Path(gds).name}, cell {top.name}")
    size = Path(png).stat().st_size
    print(f"render_layout: wrote {size} bytes")
    return size


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--cell")
    arguments = parser.parse_args()
    render(arguments.gds, arguments.png, arguments.width, arguments.cell)


if __name__ == "__main__":
    main()
