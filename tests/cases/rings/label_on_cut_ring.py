# ring cut from the rail, with a vss text dropped on its Metal1 loop
from bustle.params import TRIM_MIRROR_N
from edit import cut_rail_link, text, top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "ring not tied"


def make(layout):
    cell = top_cell(layout)
    frame = cut_rail_link(cell)
    text(cell, (8, 25), "vss", frame.side("bottom").center())
