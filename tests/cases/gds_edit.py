# Reading, editing and writing the tia_input cell for the planted cases

import os

try:
    import pya as db
except ImportError:
    try:
        import klayout.db as db
    except ImportError:
        raise RuntimeError("this Python has no klayout module; run the cases with $PYTHON_EXE or klayout -b")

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


def load(src):
    layout = db.Layout(True)
    layout.read(src)
    cell = layout.cell(CELL)
    if cell is None:
        raise RuntimeError("%s holds no cell %s" % (src, CELL))
    return layout, cell


def write(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_libname = GENERATOR
    options.gds2_write_timestamps = False
    layout.write(path, options)
    return path


def shapes(layout, cell, layer):
    return list(cell.shapes(layout.layer(*layer)).each())


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def p_ring(layout, cell):
    return (region(layout, cell, ACTIV) & region(layout, cell, PSD)) - region(layout, cell, NWELL)


def well_box(layout, cell):
    boxes = [s.bbox() for s in shapes(layout, cell, NWELL)]
    if len(boxes) != 1:
        raise RuntimeError("expected one NWell shape, found %d" % len(boxes))
    return boxes[0]


def cut(layout, cell, layer, box):
    """Remove `box` from every shape of `layer` that it overlaps, and count those shapes."""
    container = cell.shapes(layout.layer(*layer))
    hit = [s for s in container.each() if s.bbox().overlaps(box)]
    for s in hit:
        rest = db.Region(s.polygon) - db.Region(box)
        container.erase(s)
        for piece in rest.each():
            container.insert(piece.bbox() if piece.is_box() else piece)
    return len(hit)


def gate_nets(layout, cell):
    """Each GatPoly finger that crosses a transistor row, as (shape, box, row, net name).

    The nets come from KLayout's netlist extraction and the pin labels, not from the
    finger pattern, so a case does not share a mistake with the layout code.
    """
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


def shift_device(layout, cell, device, other):
    """Move every gate finger of `device` two grid steps left, one past the centroid tolerance."""
    fingers = gate_nets(layout, cell)
    moved = [f for f in fingers if f[3] == device]
    if not moved or len(moved) != len([f for f in fingers if f[3] == other]):
        raise RuntimeError("expected as many %s fingers as %s fingers" % (device, other))
    for s, _, _, _ in moved:
        s.transform(db.Trans(db.Vector(-2 * GRID, 0)))


def patch_files(folder):
    """The case patches in `folder`: every .py file whose first line marks a deliberate test bug."""
    names = []
    for entry in sorted(os.listdir(folder)):
        if entry.endswith(".py"):
            with open(os.path.join(folder, entry)) as f:
                if f.readline().startswith("# Deliberate test bug:"):
                    names.append(entry[:-3])
    return names
