# ring Activ gap of 2 um on the left side, the widest the check still reads as an open ring
from bustle.params import TRIM_MIRROR_N
from edit import gap_left_side

SOURCE = TRIM_MIRROR_N
ANSWER = "ring open"


def make(layout):
    gap_left_side(layout, 2.0)
