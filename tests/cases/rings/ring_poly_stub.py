# GatPoly stub reaching 55 nm onto the inner edge of the ring's bottom side, clear of its contacts
from bustle.params import TRIM_MIRROR_N
from edit import poly_stub, top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "device outside ring"


def make(layout):
    cell = top_cell(layout)
    poly_stub(cell)
