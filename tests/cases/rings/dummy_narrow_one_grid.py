# left end dummy of the lowest mirror row drawn one 5 nm grid step narrower than its row
from bustle.params import TRIM_MIRROR_N
from edit import narrow_dummy

SOURCE = TRIM_MIRROR_N
ANSWER = "dummy of the wrong size"


def make(layout):
    narrow_dummy(layout, 1.245)
