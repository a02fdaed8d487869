# Plants one layout fault at a time into the tia_input cell of `tilesizer layout tia`.

import os
import sys

try:
    import pya as db
except ImportError:
    import klayout.db as db

GENERATOR = "tests/cases/make_cases.py from tilesizer layout tia"
CELL = "tia_input"
GRID = 5

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
STACK = [(5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)]
TEXTS = {(8, 0): (8, 25), (10, 0): (10, 25), (30, 0): (30, 25)}

# Failures raise RuntimeError, because KLayout ends quietly and with status 0 on SystemExit


def arguments():
    # klayout -rd defines src and out as globals, python takes them as src=... out=...
    values = {"src": "build/gds/tia.gds", "out": "tests/cases"}
    for name in values:
        if name in globals():
            values[name] = globals()[name]
    for word in sys.argv[1:]:
        name, _, value = word.partition("=")
        if name not in values:
            raise RuntimeError("usage: make_cases.py [src=build/gds/tia.gds] [out=tests/cases]")
        values[name] = value
    return values["src"], values["out"]


def load(src):
    layout = db.Layout(True)
    layout.read(src)
    cell = layout.cell(CELL)
    if cell is None:
        raise RuntimeError("%s holds no cell %s" % (src, CELL))
    return layout, cell


def shapes(layout, cell, layer):
    return list(cell.shapes(layout.layer(*layer)).each())


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def write(layout, out, name):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_libname = GENERATOR
    options.gds2_write_timestamps = False
    path = os.path.join(out, name)
    layout.write(path, options)
    return path


def p_ring(layout, cell):
    return (region(layout, cell, ACTIV) & region(layout, cell, PSD)) - region(layout, cell, NWELL)


def well_box(layout, cell):
    boxes = [s.bbox() for s in shapes(layout, cell, NWELL)]
    if len(boxes) != 1:
        raise RuntimeError("expected one NWell shape, found %d" % len(boxes))
    return boxes[0]


def cut(layout, cell, layer, box):
    """Remove `box` from every shape of `layer` that it overlaps."""
    container = cell.shapes(layout.layer(*layer))
    hit = [s for s in container.each() if s.bbox().overlaps(box)]
    for s in hit:
        rest = db.Region(s.polygon) - db.Region(box)
        container.erase(s)
        for piece in rest.each():
            container.insert(piece.bbox() if piece.is_box() else piece)
    return len(hit)


def ring_gap(src, out):
    layout, cell = load(src)
    ring = p_ring(layout, cell).merged()
    if ring.count() != 1 or ring[0].holes() != 1:
        raise RuntimeError("expected one closed p+ ring")
    outer = ring.bbox()

    # A gap between two contacts near the middle of the left side
    side = [s.bbox() for s in shapes(layout, cell, CONT) if s.bbox().left >= outer.left and s.bbox().right <= outer.left + 400]
    side.sort(key=lambda b: b.bottom)
    middle = min(range(len(side) - 1), key=lambda k: abs(side[k].top - outer.center().y))
    y0 = (side[middle].top + side[middle + 1].bottom) // 2 // GRID * GRID
    implant = min((s.bbox() for s in shapes(layout, cell, PSD) if s.bbox().height() > s.bbox().width()), key=lambda b: b.left)
    gap = db.Box(implant.left, y0, implant.right, y0 + GRID)
    if cut(layout, cell, ACTIV, gap) != 1 or cut(layout, cell, PSD, gap) != 1:
        raise RuntimeError("the gap should cut one Activ and one pSD shape")

    ring = p_ring(layout, cell).merged()
    if ring.count() != 1 or ring[0].holes() != 0:
        raise RuntimeError("the p+ ring is still closed")
    return write(layout, out, "ring_gap.gds")


def no_ring(src, out):
    layout, cell = load(src)
    well = well_box(layout, cell)
    removed = 0
    for layer in (ACTIV, PSD, CONT, METAL1):
        container = cell.shapes(layout.layer(*layer))
        for s in [s for s in container.each() if not s.bbox().overlaps(well)]:
            container.erase(s)
            removed += 1
    if removed == 0 or not p_ring(layout, cell).is_empty():
        raise RuntimeError("the p+ ring was not removed")
    return write(layout, out, "no_ring.gds")


def gate_nets(layout, cell):
    """Net name of every GatPoly finger that crosses a transistor row, found by the labels."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {key: l2n.make_layer(layout.layer(*key), "%d_%d" % key) for key in STACK}
    for key in STACK:
        l2n.connect(layers[key])
    for below, above in zip(STACK, STACK[1:]):
        l2n.connect(layers[below], layers[above])
    for metal, text in TEXTS.items():
        labels = l2n.make_text_layer(layout.layer(*text), "%d_%d" % text)
        l2n.connect(layers[metal], labels)
    l2n.extract_netlist()

    well = well_box(layout, cell)
    rows = [s.bbox() for s in shapes(layout, cell, ACTIV) if well.contains(s.bbox().p1) and well.contains(s.bbox().p2)]
    rows = [r for r in rows if any(g.bbox().overlaps(r) for g in shapes(layout, cell, GATPOLY))]
    fingers = []
    for s in shapes(layout, cell, GATPOLY):
        box = s.bbox()
        row = [r for r in rows if box.overlaps(r)]
        if row:
            net = l2n.probe_net(layers[GATPOLY], box.center())
            fingers.append((s, box, row[0], net.expanded_name() if net else None))
    return fingers


def centroid_shift(src, out, device, other, name):
    layout, cell = load(src)
    fingers = gate_nets(layout, cell)
    moved = [f for f in fingers if f[3] == device]
    if not moved or len(moved) != len([f for f in fingers if f[3] == other]):
        raise RuntimeError("expected as many %s fingers as %s fingers" % (device, other))
    # The whole device moves by two grid steps, one past the tolerance
    for s, _, _, _ in moved:
        s.transform(db.Trans(db.Vector(-2 * GRID, 0)))
    return write(layout, out, name)


def no_dummy(src, out):
    layout, cell = load(src)
    fingers = gate_nets(layout, cell)
    top = max(f[2].bottom for f in fingers)
    row = sorted((f for f in fingers if f[2].bottom == top), key=lambda f: f[1].left)
    if row[0][3] != "tail":
        raise RuntimeError("the left finger of the upper row is no dummy")
    cell.shapes(layout.layer(*GATPOLY)).erase(row[0][0])
    return write(layout, out, "no_dummy.gds")


def garbled(src, out):
    layout, _ = load(src)
    path = write(layout, out, "garbled.gds")
    with open(path, "rb") as f:
        head = f.read(4096)
    with open(path, "wb") as f:
        f.write(head)
    return path


def main():
    src, out = arguments()
    os.makedirs(out, exist_ok=True)
    written = [
        ring_gap(src, out),
        no_ring(src, out),
        centroid_shift(src, out, "inp", "inn", "centroid_a_left.gds"),
        centroid_shift(src, out, "inn", "inp", "centroid_b_left.gds"),
        no_dummy(src, out),
        garbled(src, out),
    ]
    for path in written:
        print("make_cases: wrote %s (%d bytes)" % (path, os.path.getsize(path)))


main()
