# second p-tap ring drawn around the nmos mirror's ring, contacted to a Metal1 loop of its own that reaches no pin
from bustle.params import TRIM_MIRROR_N
from edit import box_ring, draw, draw_tap_ring, enlarged, ring_frame, top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "ring not tied"


def make(layout):
    cell = top_cell(layout)
    first = ring_frame(cell).outer
    inner = enlarged(first, 400)
    outer = enlarged(first, 900)
    draw_tap_ring(cell, outer, inner)
    draw(cell, "psd", box_ring(enlarged(outer, 50), enlarged(inner, -50)))
