# Reading, editing and writing the cells of tia.gds for the planted cases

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
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
NWELL = (31, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
STACK = [(5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)]
TEXTS = {(8, 0): (8, 25), (10, 0): (10, 25), (30, 0): (30, 25), (50, 0): (50, 25)}
# Key of Activ outside the gates in the layers of extract(..., diffusion=True)
DIFFUSION = "diffusion"
VIA_SIZE = 190


def load(src, name=CELL):
    layout = db.Layout(True)
    layout.read(src)
    cell = layout.cell(name)
    if cell is None:
        raise RuntimeError("%s holds no cell %s" % (src, name))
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


def one(found, what):
    if len(found) != 1:
        raise RuntimeError("expected one %s, found %d" % (what, len(found)))
    return found[0]


def merged(layout, cell, layer):
    region = db.Region()
    for s in shapes(layout, cell, layer):
        region.insert(s.polygon)
    return region.merged()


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


def extract(layout, cell, diffusion=False):
    """KLayout's nets of the stack from GatPoly to Metal4, named by the labels, and the
    layers to probe them on. PolyRes is left out, so that an rppd body does not join the
    nets on its two sides. With `diffusion`, Activ outside GatPoly joins the contacts on it
    under the key DIFFUSION, so that a transistor's source and drain are nets of their own.
    """
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {key: l2n.make_layer(layout.layer(*key), "%d_%d" % key) for key in STACK}
    for key in STACK:
        l2n.connect(layers[key])
    for below, above in zip(STACK, STACK[1:]):
        l2n.connect(layers[below], layers[above])
    if diffusion:
        activ = l2n.make_layer(layout.layer(*ACTIV), "activ")
        layers[DIFFUSION] = activ - layers[GATPOLY]
        l2n.register(layers[DIFFUSION], DIFFUSION)
        l2n.connect(layers[DIFFUSION])
        l2n.connect(layers[DIFFUSION], layers[CONT])
    for metal, text in TEXTS.items():
        labels = l2n.make_text_layer(layout.layer(*text), "%d_%d" % text)
        l2n.connect(layers[metal], labels)
    l2n.extract_netlist()
    return l2n, layers


def net_name(l2n, layers, layer, box):
    net = l2n.probe_net(layers[layer], box.center())
    return net.expanded_name() if net else None


def net_at(l2n, layers, layer, x, y):
    net = l2n.probe_net(layers[layer], db.Point(x, y))
    return net.expanded_name() if net else None


def fingers(layout, cell):
    """Every gate of the cell's vertical fingers on a box of Activ, as a dict with the GatPoly
    shape, the gate box over Activ, the Activ box, and the nets of the gate and of the diffusion to its
    left and right, all from KLayout's extraction with diffusion.
    """
    l2n, layers = extract(layout, cell, diffusion=True)
    found = []
    for row in [s.bbox() for s in shapes(layout, cell, ACTIV) if s.is_box()]:
        for s in shapes(layout, cell, GATPOLY):
            gate = s.bbox() & row
            if gate.empty() or gate.width() == 0 or gate.height() == 0:
                continue
            y = gate.center().y
            found.append({
                "shape": s,
                "gate": gate,
                "row": row,
                "net": net_name(l2n, layers, GATPOLY, gate),
                "left": net_at(l2n, layers, DIFFUSION, gate.left - 1, y),
                "right": net_at(l2n, layers, DIFFUSION, gate.right + 1, y),
            })
    return l2n, layers, found


def gate_nets(layout, cell):
    """Each GatPoly finger that crosses a transistor row, as (shape, box, row, net name).

    The nets come from KLayout's netlist extraction and the pin labels, not from the
    finger pattern, so a case does not share a mistake with the layout code.
    """
    l2n, layers = extract(layout, cell)
    well = well_box(layout, cell)
    rows = [s.bbox() for s in shapes(layout, cell, ACTIV) if well.contains(s.bbox().p1) and well.contains(s.bbox().p2)]
    rows = [r for r in rows if any(g.bbox().overlaps(r) for g in shapes(layout, cell, GATPOLY))]
    fingers = []
    for s in shapes(layout, cell, GATPOLY):
        box = s.bbox()
        row = [r for r in rows if box.overlaps(r)]
        if row:
            fingers.append((s, box, row[0], net_name(l2n, layers, GATPOLY, box)))
    return fingers


def piece_on(layout, cell, net):
    """The PolyRes shapes of the one rppd piece that has a GatPoly head on the net labelled `net`.

    A piece is found from its head's net by extraction, and its body as the PolyRes shapes
    that touch that head and each other, not by the order in which the pieces were drawn.
    """
    l2n, layers = extract(layout, cell)
    bodies = shapes(layout, cell, POLYRES)
    heads = [s.bbox() for s in shapes(layout, cell, GATPOLY) if net_name(l2n, layers, GATPOLY, s.bbox()) == net]
    piece = {k for k, b in enumerate(bodies) if any(b.bbox().touches(h) for h in heads)}
    if len(piece) != 1:
        raise RuntimeError("expected one PolyRes shape against a head on %s, found %d" % (net, len(piece)))
    grown = True
    while grown:
        more = {k for k, b in enumerate(bodies) if k not in piece and any(b.bbox().touches(bodies[j].bbox()) for j in piece)}
        piece |= more
        grown = bool(more)
    return [bodies[k] for k in sorted(piece)]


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
