# Deliberate test bug: draws the rppd piece of tia_fb whose head reaches xa (the second piece of
# the fixed part of r1a) 5% longer than the design file, with its body stretched at that head and
# the head moved out by as much, so that the pieces check must fail on that piece's length while
# chain r1a still has its 5 pieces.

from gds_edit import CONT, EXTBLOCK, GATPOLY, GRID, METAL1, POLYRES, PSD, SALBLOCK, db, extract, net_name, piece_on, shapes

CELL = "tia_fb"
STRETCH = 0.05


def stretched(box, dx, dy):
    """`box` grown by (dx, dy) at the side that the step points to."""
    return db.Box(
        box.left + min(dx, 0),
        box.bottom + min(dy, 0),
        box.right + max(dx, 0),
        box.top + max(dy, 0),
    )


def plant(layout, cell):
    body = piece_on(layout, cell, "xa")
    if len(body) != 1:
        raise RuntimeError("expected a straight piece on xa, found %d PolyRes shapes" % len(body))
    box = body[0].bbox()
    l2n, layers = extract(layout, cell)
    heads = [s for s in shapes(layout, cell, GATPOLY) if s.bbox().touches(box) and net_name(l2n, layers, GATPOLY, s.bbox()) == "xa"]
    if len(heads) != 1:
        raise RuntimeError("expected one GatPoly head on xa against the piece, found %d" % len(heads))
    head = heads[0].bbox()

    # Outward from the body at the head on xa
    length = max(box.width(), box.height())
    step = round(length * STRETCH / GRID) * GRID
    if box.height() >= box.width() and head.bottom == box.top:
        dx, dy = 0, step
    elif box.height() >= box.width() and head.top == box.bottom:
        dx, dy = 0, -step
    elif box.width() > box.height() and head.left == box.right:
        dx, dy = step, 0
    elif box.width() > box.height() and head.right == box.left:
        dx, dy = -step, 0
    else:
        raise RuntimeError("the head on xa at %s does not sit at an end of the body %s" % (head, box))

    # The body and the layers over the whole piece
    for layer in (POLYRES, SALBLOCK, PSD, EXTBLOCK):
        over = [s for s in shapes(layout, cell, layer) if s.bbox().overlaps(box)]
        if len(over) != 1 or not over[0].is_box():
            raise RuntimeError("expected one box of %d/%d over the piece on xa, found %d shapes" % (layer + (len(over),)))
        over[0].box = stretched(over[0].bbox(), dx, dy)

    # The head with its contacts and pad, and Metal1 from the pad back to where it was
    contacts = [s for s in shapes(layout, cell, CONT) if head.contains(s.bbox().p1) and head.contains(s.bbox().p2)]
    pads = [s for s in shapes(layout, cell, METAL1) if any(s.bbox().overlaps(c.bbox()) for c in contacts)]
    if not contacts or not pads:
        raise RuntimeError("expected contacts and a Metal1 pad on the head on xa, found %d and %d" % (len(contacts), len(pads)))
    bridge = db.Box()
    for s in pads:
        bridge += s.bbox()
    bridge = stretched(bridge, dx, dy)
    shift = db.Trans(db.Vector(dx, dy))
    for s in [heads[0]] + contacts + pads:
        s.transform(shift)
    cell.shapes(layout.layer(*METAL1)).insert(bridge)
