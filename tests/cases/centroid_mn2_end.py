# Deliberate test bug: moves one finger of MN2 in the upper row of iref's reference pair to the
# row's left end. The MN2 finger nearest the middle of that row's left segment is taken out,
# and its Activ with it, so that its source (rs) and drain (vcp) stay apart. The dummy at the
# left end of the row becomes a finger of MN2 instead: its gate is tied to the gn bar and no
# longer to its outer diffusion, and that diffusion's strap lands on the vcp track instead of
# the rs track. MN2 keeps its 64 fingers and its gate area, its centroid moves left and the row
# begins on MN2, so the centroid check of iref must fail.

from gds_edit import ACTIV, CONT, GATPOLY, GRID, METAL1, METAL2, METAL3, VIA2, VIA_SIZE, cut, db, fingers, merged, net_name, one, shapes

CELL = "iref"
VIA1 = (19, 0)


def is_mn2(f):
    return f["net"] == "gn" and sorted([f["left"], f["right"]]) == ["rs", "vcp"]


def plant(layout, cell):
    l2n, layers, found = fingers(layout, cell)
    pair = [f for f in found if is_mn2(f)]
    if not pair:
        raise RuntimeError("no finger of MN2 (gate on gn between rs and vcp) in %s" % CELL)
    top = max(f["row"].top for f in pair)
    segment = min((f["row"] for f in pair if f["row"].top == top), key=lambda r: r.left)
    row = sorted((f for f in found if f["row"] == segment), key=lambda f: f["gate"].left)
    dummy = row[0]
    if not (dummy["net"] == dummy["left"] == dummy["right"] == "rs"):
        raise RuntimeError("the left end of the upper row is no dummy shorted to rs: %s" % dummy)
    middle = min((f for f in row if is_mn2(f)), key=lambda f: abs(f["gate"].center().x - segment.center().x))

    # The middle finger out, and its Activ with it
    gate = middle["gate"]
    poly = middle["shape"].bbox()
    for s in [s for s in shapes(layout, cell, GATPOLY) if s.bbox().left == gate.left and s.bbox().right == gate.right and s.bbox().touches(poly)]:
        s.delete()
    if cut(layout, cell, ACTIV, db.Box(gate.left, segment.bottom, gate.right, segment.top)) != 1:
        raise RuntimeError("the cut through the middle finger should split one Activ shape")

    # The dummy's gate off its head contacts and onto the gn bar beside the row
    finger = dummy["shape"].bbox()
    outside = [s.bbox() for s in shapes(layout, cell, GATPOLY) if s.bbox().left == finger.left and s.bbox().right == finger.right and not s.bbox().overlaps(segment)]
    heads = [b for b in outside if b.touches(finger)]
    contacts = [s for s in shapes(layout, cell, CONT) if any(h.contains(s.bbox().p1) and h.contains(s.bbox().p2) for h in heads)]
    if not contacts:
        raise RuntimeError("no contact on the head of the left dummy")
    for s in contacts:
        s.delete()
    bars = [s.bbox() for s in shapes(layout, cell, GATPOLY) if s.bbox().left <= finger.left and s.bbox().right >= finger.right and not s.bbox().overlaps(segment) and net_name(l2n, layers, GATPOLY, s.bbox()) == "gn"]
    above = [b for b in bars if b.bottom >= segment.top]
    below = [b for b in bars if b.top <= segment.bottom]
    if above:
        bar = min(above, key=lambda b: b.bottom)
        link = db.Box(finger.left, finger.top, finger.right, bar.bottom)
    elif below:
        bar = max(below, key=lambda b: b.top)
        link = db.Box(finger.left, bar.top, finger.right, finger.bottom)
    else:
        raise RuntimeError("no GatPoly bar on gn across the left dummy")
    cell.shapes(layout.layer(*GATPOLY)).insert(link)

    # The outer diffusion's strap from the rs track to the vcp track
    outer = db.Box(segment.left, segment.bottom, dummy["gate"].left, segment.top)
    contacts = [s.bbox() for s in shapes(layout, cell, CONT) if outer.contains(s.bbox().p1) and outer.contains(s.bbox().p2)]
    metal1 = merged(layout, cell, METAL1).interacting(db.Region([db.Polygon(c) for c in contacts]))
    via1 = db.Region([s.polygon for s in shapes(layout, cell, VIA1)]) & metal1
    strap = one(list(merged(layout, cell, METAL2).interacting(via1).each()), "Metal2 strap from the outer diffusion of the left dummy")
    landing = one([s for s in shapes(layout, cell, VIA2) if db.Region(strap).interacting(db.Region(s.polygon)).count() == 1], "Via2 on that strap")
    if net_name(l2n, layers, VIA2, landing.bbox()) != "rs":
        raise RuntimeError("the strap of the outer diffusion does not land on rs")
    tracks = db.Region([s.polygon for s in shapes(layout, cell, METAL3) if net_name(l2n, layers, METAL3, s.bbox()) == "vcp"])
    crossing = (db.Region(strap) & tracks).merged()
    if crossing.is_empty():
        raise RuntimeError("the strap of the outer diffusion does not cross a vcp track")
    centre = crossing.bbox().center()
    x = (centre.x - VIA_SIZE // 2) // GRID * GRID
    y = (centre.y - VIA_SIZE // 2) // GRID * GRID
    landing.delete()
    cell.shapes(layout.layer(*VIA2)).insert(db.Box(x, y, x + VIA_SIZE, y + VIA_SIZE))
