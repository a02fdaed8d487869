# Deliberate test bug: swaps the first pair of fingers of M3a with the pair of M3b beside it
# at the left end of the upper sink row of tia_core. Both pairs share the gate gn3 and the
# source vss, so a pair belongs to a half only by its drain: the drain strap of each pair is
# landed on the other half's Metal3 track, the xa strap stretched on Metal2 as far as the xb
# track, which lies further out in the channel, and that track along Metal3 to the strap. The row keeps its dummies and every net
# stays whole, M3a moves right and M3b left, so the centroid check of the sinks must fail.

from gds_edit import CONT, DIFFUSION, GRID, METAL1, METAL2, METAL3, VIA2, VIA_SIZE, db, fingers, merged, net_at, net_name, one, shapes

CELL = "tia_core"
VIA1 = (19, 0)
# Metal2 and Metal3 spacing, M2.b and M3.b
SPACE = 210
DRAINS = ("xa", "xb")


def is_sink(f):
    return f["net"] == "gn3" and sorted([f["left"], f["right"]]) in (["vss", "xa"], ["vss", "xb"])


def drain_strap(layout, cell, l2n, layers, box):
    """The Metal2 strap from the contacts in `box` and the one Via2 on it"""
    contacts = db.Region([db.Polygon(s.bbox()) for s in shapes(layout, cell, CONT) if box.contains(s.bbox().p1) and box.contains(s.bbox().p2)])
    if contacts.is_empty():
        raise RuntimeError("no contact on the drain at %s" % box)
    metal1 = merged(layout, cell, METAL1).interacting(contacts)
    via1 = db.Region([s.polygon for s in shapes(layout, cell, VIA1)]) & metal1
    strap = one(list(merged(layout, cell, METAL2).interacting(via1).each()), "Metal2 strap from the drain at %s" % box)
    landing = one([s for s in shapes(layout, cell, VIA2) if db.Region(strap).interacting(db.Region(s.polygon)).count() == 1], "Via2 on the strap at %s" % strap.bbox())
    return strap.bbox(), landing


def plant(layout, cell):
    l2n, layers, found = fingers(layout, cell)
    sinks = [f for f in found if is_sink(f)]
    if not sinks:
        raise RuntimeError("no finger of M3a or M3b (gate on gn3 between vss and xa or xb) in %s" % CELL)
    top = max(f["row"].top for f in sinks)
    segment = one(list({f["row"] for f in sinks if f["row"].top == top}), "Activ of the upper sink row")
    row = sorted((f for f in found if f["row"] == segment), key=lambda f: f["gate"].left)

    # The first two drains from the left, one of each half
    drains = []
    for left, right in zip(row, row[1:]):
        box = db.Box(left["gate"].right, segment.bottom, right["gate"].left, segment.top)
        net = net_at(l2n, layers, DIFFUSION, box.center().x, box.center().y)
        if net in DRAINS:
            drains.append((net, box))
        if len(drains) == 2:
            break
    if sorted(net for net, _ in drains) != sorted(DRAINS):
        raise RuntimeError("the first two drains of the upper sink row are %s, not one of each half" % [net for net, _ in drains])

    # Each strap to the other half's nearest track in the channel that it runs into, the
    # track stretched along Metal3 and the strap along Metal2 where they do not meet
    straps = [(net, drain_strap(layout, cell, l2n, layers, box)) for net, box in drains]
    metal2 = merged(layout, cell, METAL2)
    metal3 = merged(layout, cell, METAL3)
    moves = []
    for net, (strap, landing) in straps:
        if net_name(l2n, layers, VIA2, landing.bbox()) != net:
            raise RuntimeError("the strap of the %s drain at x %d does not land on %s" % (net, strap.center().x, net))
        other = DRAINS[1 - DRAINS.index(net)]
        up = strap.top > segment.top
        tracks = [s.bbox() for s in shapes(layout, cell, METAL3) if net_name(l2n, layers, METAL3, s.bbox()) == other and (s.bbox().bottom >= segment.top if up else s.bbox().top <= segment.bottom)]
        if not tracks:
            raise RuntimeError("no %s track in the channel of the %s strap at x %d" % (other, net, strap.center().x))
        track = min(tracks, key=lambda t: abs(t.center().y - strap.center().y))
        along = db.Box(min(track.left, strap.left), track.bottom, max(track.right, strap.right), track.top)
        reach = db.Box(strap.left, min(strap.bottom, track.bottom), strap.right, max(strap.top, track.top))
        for layer, wanted, drawn, region in [("Metal3", along, track, metal3), ("Metal2", reach, strap, metal2)]:
            if wanted == drawn:
                continue
            others = region - region.interacting(db.Region(drawn))
            if not (others & db.Region(wanted.enlarged(SPACE, SPACE))).is_empty():
                raise RuntimeError("the %s strap at x %d cannot reach the %s track without coming closer than %d nm to other %s" % (net, strap.center().x, other, SPACE, layer))
        moves.append((strap, reach, track, along, landing))

    for strap, reach, track, along, landing in moves:
        if reach != strap:
            cell.shapes(layout.layer(*METAL2)).insert(reach)
        if along != track:
            cell.shapes(layout.layer(*METAL3)).insert(along)
        crossing = reach & along
        x = (crossing.center().x - VIA_SIZE // 2) // GRID * GRID
        y = (crossing.center().y - VIA_SIZE // 2) // GRID * GRID
        landing.delete()
        cell.shapes(layout.layer(*VIA2)).insert(db.Box(x, y, x + VIA_SIZE, y + VIA_SIZE))
