# p-tap ring cell with a second dummy pair mirrored above the first, far columns strapped together
from bustle.params import RING_P
from edit import two_row_ring_cell

SOURCE = RING_P
ANSWER = "PASS"


def make(layout):
    two_row_ring_cell(layout)
