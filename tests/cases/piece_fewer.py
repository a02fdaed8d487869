# Deliberate test bug: turns the rppd piece of tia_fb whose head reaches xa into plain salicided
# poly (its PolyRes body becomes GatPoly and its SalBlock is removed), so that chain r1a reaches
# xa through a wire and the pieces check must fail with 4 pieces drawn against 5 designed.

from gds_edit import GATPOLY, POLYRES, SALBLOCK, piece_on, shapes

CELL = "tia_fb"


def plant(layout, cell):
    body = piece_on(layout, cell, "xa")
    boxes = [s.bbox() for s in body]
    blocks = [s for s in shapes(layout, cell, SALBLOCK) if any(s.bbox().overlaps(b) for b in boxes)]
    if len(blocks) != 1:
        raise RuntimeError("expected one SalBlock shape over the piece on xa, found %d" % len(blocks))

    poly = cell.shapes(layout.layer(*GATPOLY))
    for s in body:
        poly.insert(s.polygon)
        cell.shapes(layout.layer(*POLYRES)).erase(s)
    cell.shapes(layout.layer(*SALBLOCK)).erase(blocks[0])
