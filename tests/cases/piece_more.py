# Deliberate test bug: cuts the rppd piece of tia_fb whose head reaches xa in two, with a band of
# GatPoly 1 um long across the middle of its body and the SalBlock cut away over that band, so
# that chain r1a has one piece more and the pieces check must fail with 6 drawn against 5 designed.

from gds_edit import GATPOLY, GRID, POLYRES, SALBLOCK, cut, db, piece_on, shapes

CELL = "tia_fb"
BAND = 1000


def plant(layout, cell):
    body = piece_on(layout, cell, "xa")
    if len(body) != 1:
        raise RuntimeError("expected a straight piece on xa, found %d PolyRes shapes" % len(body))
    box = body[0].bbox()
    blocks = [s.bbox() for s in shapes(layout, cell, SALBLOCK) if s.bbox().overlaps(box)]
    if len(blocks) != 1:
        raise RuntimeError("expected one SalBlock shape over the piece on xa, found %d" % len(blocks))

    # Across the current, which runs along the longer side
    if box.height() >= box.width():
        start = (box.center().y - BAND // 2) // GRID * GRID
        band = db.Box(box.left, start, box.right, start + BAND)
        block = db.Box(blocks[0].left, start, blocks[0].right, start + BAND)
    else:
        start = (box.center().x - BAND // 2) // GRID * GRID
        band = db.Box(start, box.bottom, start + BAND, box.top)
        block = db.Box(start, blocks[0].bottom, start + BAND, blocks[0].top)
    if cut(layout, cell, POLYRES, band) != 1 or cut(layout, cell, SALBLOCK, block) != 1:
        raise RuntimeError("the band should cut one PolyRes and one SalBlock shape")
    cell.shapes(layout.layer(*GATPOLY)).insert(band)
