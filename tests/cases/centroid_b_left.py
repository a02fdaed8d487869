# Deliberate test bug: moves every gate finger of device B (net inn) of tia_input 10 nm left,
# so that the centroid check must fail with B left of A.

from gds_edit import shift_device


def plant(layout, cell):
    shift_device(layout, cell, "inn", "inp")
