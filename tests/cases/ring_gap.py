# Deliberate test bug: cuts the p+ guard ring (Activ and pSD) of tia_input open by one 5 nm grid step,
# half way up its left side, so that the ring check must fail with a leak.

from gds_edit import ACTIV, CONT, GRID, PSD, cut, db, p_ring, shapes


def plant(layout, cell):
    ring = p_ring(layout, cell).merged()
    if ring.count() != 1 or ring[0].holes() != 1:
        raise RuntimeError("expected one closed p+ ring")
    outer = ring.bbox()

    # Between the two contacts nearest the middle of the left side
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
