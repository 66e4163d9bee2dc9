# ring Activ gap of 2.01 um on the left side, which the check reads as no ring at all
from bustle.params import TRIM_MIRROR_N
from edit import gap_left_side

SOURCE = TRIM_MIRROR_N
ANSWER = "ring missing"


def make(layout):
    gap_left_side(layout, 2.01)
