# left dummy of the p-tap ring cell drawn 0.5 um wide beside its 1 um partner
from bustle.params import RING_P
from edit import narrow_dummy

SOURCE = RING_P
ANSWER = "dummy of the wrong size"


def make(layout):
    narrow_dummy(layout, 0.5, RING_P.dummy_w)
