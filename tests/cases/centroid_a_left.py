# Deliberate test bug: moves every gate finger of device A (net inp) of tia_input 10 nm left,
# so that the centroid check must fail with A left of B.

from gds_edit import shift_device


def plant(layout, cell):
    shift_device(layout, cell, "inp", "inn")
