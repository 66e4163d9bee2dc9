# ring stepped down around the empty area right of the reference rows, so it is closed but not a rectangle
from bustle.params import TRIM_MIRROR_N
from edit import notch_ring

SOURCE = TRIM_MIRROR_N
ANSWER = "PASS"


def make(layout):
    notch_ring(layout)
