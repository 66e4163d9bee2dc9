# left end dummy of the lowest mirror row drawn 0.5 um wide
from bustle.params import TRIM_MIRROR_N
from edit import narrow_dummy

SOURCE = TRIM_MIRROR_N
ANSWER = "dummy of the wrong size"


def make(layout):
    narrow_dummy(layout, 0.5)
