# ring without its Metal1 link to the rail
from bustle.params import TRIM_MIRROR_N
from edit import cut_rail_link, top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "ring not tied"


def make(layout):
    cut_rail_link(top_cell(layout))
