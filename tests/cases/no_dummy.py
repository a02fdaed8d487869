# Deliberate test bug: removes the left dummy gate of the upper row of tia_input,
# so that the centroid check must fail with a row that does not begin with a dummy.

from gds_edit import GATPOLY, gate_nets


def plant(layout, cell):
    fingers = gate_nets(layout, cell)
    top = max(f[2].bottom for f in fingers)
    row = sorted((f for f in fingers if f[2].bottom == top), key=lambda f: f[1].left)
    if row[0][3] != "tail":
        raise RuntimeError("the left finger of the upper row is no dummy")
    cell.shapes(layout.layer(*GATPOLY)).erase(row[0][0])
