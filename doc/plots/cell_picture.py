# One cell of a GDS as a PNG in the kit's layer colours, for the docs
import os
import re
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

LONG_SIDE = 800
MARGIN = 0.03
RULER_STRIP = 30
OVERSAMPLING = 2
BACKGROUND = 0xFF000000
TEXT_DATATYPE = 25
HOLLOW = 1
# Wells, implants and thick oxide are drawn as outlines, so that they hide no device
OUTLINED = {
    (31, 0): "NWell",
    (46, 0): "PWell",
    (32, 0): "nBuLay",
    (7, 0): "nSD",
    (14, 0): "pSD",
    (44, 0): "ThickGateOx",
}


class PictureError(Exception):
    pass


def settings():
    # klayout -r passes them as globals (-rd name=value), a plain Python as name=value arguments
    names = ("gds", "cell", "out", "commit")
    given = {name: globals().get(name) for name in names}
    for argument in sys.argv[1:]:
        key, equals, value = argument.partition("=")
        if equals and key in given:
            given[key] = value
    for name in names:
        if not given[name]:
            raise PictureError(f"no {name} given (-rd {name}=...)")
    return given


def layer_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PictureError("PDK_ROOT is not set")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(path):
        raise PictureError(f"no layer properties at {path}")
    return path


def drawn_layers(layout, cell):
    drawn = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != TEXT_DATATYPE and db.Region(layout.begin_shapes(cell, index)).area() > 0:
            drawn.add((info.layer, info.datatype))
    return drawn


def show_drawn(view, drawn):
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        if not props.has_children():
            source = (props.source_layer, props.source_datatype)
            props.visible = source in drawn
            if source in OUTLINED:
                props.dither_pattern = HOLLOW
        node.next()


def quiet_view():
    view = lay.LayoutView()
    view.set_config("background-color", "#%06x" % (BACKGROUND & 0xFFFFFF))
    view.set_config("text-visible", "false")

    # The grid stays on for its ruler, with every grid style blank
    view.set_config("grid-visible", "true")
    view.set_config("grid-show-ruler", "true")
    for style in ("grid-style0", "grid-style1", "grid-style2"):
        view.set_config(style, "invisible")
    return view


def render(gds, name):
    if not os.path.isfile(gds):
        raise PictureError(f"no GDS at {gds}")
    view = quiet_view()
    try:
        view.load_layout(gds, True)
    except RuntimeError as error:
        reason = re.sub(r" in \w+\.\w+$", "", str(error).splitlines()[0])
        raise PictureError(f"cannot read {gds}: {reason}")

    cellview = view.active_cellview()
    layout = cellview.layout()
    cell = layout.cell(name)
    if cell is None:
        raise PictureError(f"no cell {name} in {gds}")
    drawn = drawn_layers(layout, cell)
    if not drawn:
        raise PictureError(f"cell {name} in {gds} has no shapes")

    cellview.cell = cell
    view.load_layer_props(layer_file())
    view.add_missing_layers()
    show_drawn(view, drawn)
    view.max_hier()

    # The strip below the cell holds the ruler
    box = cell.dbbox().enlarged(MARGIN * max(cell.dbbox().width(), cell.dbbox().height()))
    scale = min(LONG_SIDE / box.width(), (LONG_SIDE - RULER_STRIP) / box.height())
    box.bottom -= RULER_STRIP / scale
    width = round(box.width() * scale)
    height = round(box.height() * scale)
    pixels = view.get_pixels_with_options(width, height, 1, OVERSAMPLING, 0.0, box)

    cell_rows = range(0, height - RULER_STRIP, 2)
    if all(pixels.pixel(x, y) == BACKGROUND for y in cell_rows for x in range(0, width, 2)):
        raise PictureError(f"cell {name} in {gds} renders blank")
    return pixels.to_png_data()


def text_chunk(keyword, text):
    body = keyword.encode("latin-1") + b"\0" + text.encode("latin-1")
    return struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))


def with_texts(png, texts):
    # Signature, then IHDR with its 13 bytes of data
    header_end = 8 + 4 + 4 + 13 + 4
    chunks = b"".join(text_chunk(keyword, text) for keyword, text in texts)
    return png[:header_end] + chunks + png[header_end:]


def main():
    try:
        given = settings()
        source = f"cell {given['cell']} of {given['gds']}, drawn at commit {given['commit']}"
        png = with_texts(render(given["gds"], given["cell"]), [
            ("Source", source),
            ("Software", "doc/plots/cell_picture.py with KLayout"),
        ])
        try:
            with open(given["out"], "wb") as picture:
                picture.write(png)
        except OSError as error:
            raise PictureError(f"cannot write {given['out']}: {error.strerror}")
    except PictureError as error:
        sys.stderr.write(f"cell_picture: {error}\n")
        sys.stderr.flush()
        sys.exit(1)
    print(f"{given['out']}: {source}")
    sys.stdout.flush()


main()
