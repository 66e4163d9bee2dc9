# ring Activ as four bars meeting only at their corners
from bustle.params import TRIM_MIRROR_N
from edit import ring_frame, top_cell, trim_ring

SOURCE = TRIM_MIRROR_N
ANSWER = "ring open"


def make(layout):
    cell = top_cell(layout)
    frame = ring_frame(cell)
    trim_ring(cell, *(frame.corner(name) for name in frame.corners))
