# ring Activ without its lower left corner square
from bustle.params import TRIM_MIRROR_N
from edit import ring_frame, top_cell, trim_ring

SOURCE = TRIM_MIRROR_N
ANSWER = "ring open"


def make(layout):
    cell = top_cell(layout)
    trim_ring(cell, ring_frame(cell).corner("lower left"))
