# far diffusion of the second mirror row run out and butted to the ring's left side
from bustle.params import TRIM_MIRROR_N
from edit import butt_row, top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "PASS"


def make(layout):
    cell = top_cell(layout)
    butt_row(cell)
