# ring Activ gap on the left side, bridged by the Metal1 loop only
from bustle.params import TRIM_MIRROR_N
from edit import gap_left_side

SOURCE = TRIM_MIRROR_N
ANSWER = "ring open"


def make(layout):
    gap_left_side(layout, 1.0)
