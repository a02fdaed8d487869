# Deliberate test bug: removes the p+ guard ring of tia_input (its Activ, pSD, Cont and Metal1 outside the n-well),
# so that the ring check must fail with no p+ substrate ring.

from gds_edit import ACTIV, CONT, METAL1, PSD, p_ring, well_box


def plant(layout, cell):
    well = well_box(layout, cell)
    removed = 0
    for layer in (ACTIV, PSD, CONT, METAL1):
        container = cell.shapes(layout.layer(*layer))
        for s in [s for s in container.each() if not s.bbox().overlaps(well)]:
            container.erase(s)
            removed += 1
    if removed == 0 or not p_ring(layout, cell).is_empty():
        raise RuntimeError("the p+ ring was not removed")
