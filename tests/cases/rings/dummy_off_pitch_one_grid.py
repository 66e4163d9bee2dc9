# left end dummy of the lowest mirror row set one 5 nm grid step out from the pitch
from bustle.params import TRIM_MIRROR_N
from edit import shift_dummy

SOURCE = TRIM_MIRROR_N
ANSWER = "dummy missing"


def make(layout):
    shift_dummy(layout, 0.005)
