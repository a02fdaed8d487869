# Deliberate test bug: removes the dummy at the left end of the drive-and-copy row of half a
# in tia_core, its finger and head with the head's contacts. Both diffusions beside it are
# on vss, so every net stays whole, and the row then begins on a finger of M7a, so the
# centroid check of that row must fail.

from gds_edit import CONT, GATPOLY, fingers, shapes

CELL = "tia_core"


def is_drive(f):
    return f["net"] == "xa" and sorted([f["left"], f["right"]]) == ["outp", "vss"]


def plant(layout, cell):
    _, _, found = fingers(layout, cell)
    rows = list({f["row"] for f in found if is_drive(f)})
    if len(rows) != 1:
        raise RuntimeError("expected the fingers of M7a (gate on xa between outp and vss) in one row, found %d" % len(rows))
    row = sorted((f for f in found if f["row"] == rows[0]), key=lambda f: f["gate"].left)
    dummy = row[0]
    if not (dummy["net"] == dummy["left"] == dummy["right"] == "vss"):
        raise RuntimeError("the left end of the drive row of half a is no dummy shorted to vss: %s" % dummy)

    finger = dummy["shape"].bbox()
    poly = [s for s in shapes(layout, cell, GATPOLY) if s.bbox().left == finger.left and s.bbox().right == finger.right and s.bbox().touches(finger)]
    heads = [s.bbox() for s in poly if not s.bbox().overlaps(rows[0])]
    contacts = [s for s in shapes(layout, cell, CONT) if any(h.contains(s.bbox().p1) and h.contains(s.bbox().p2) for h in heads)]
    if not contacts:
        raise RuntimeError("no contact on the head of the left dummy of the drive row")
    for s in poly + contacts:
        s.delete()
