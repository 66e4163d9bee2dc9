# second mirror row butted to the ring's left side, and a GatPoly stub reaching 55 nm onto the ring's bottom side
from bustle.params import TRIM_MIRROR_N
from edit import butt_row, poly_stub, top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "device outside ring"


def make(layout):
    cell = top_cell(layout)
    butt_row(cell)
    poly_stub(cell)
