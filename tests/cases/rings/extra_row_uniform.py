# extra nmos row of ten 2 x 0.5 um gates at one pitch, right of the reference rows, dummies tied to the ring's Metal1
from bustle.params import TRIM_MIRROR_N
from edit import add_row

SOURCE = TRIM_MIRROR_N
ANSWER = "PASS"


def make(layout):
    add_row(layout, [(500, 2000)] * 10, [340] + [380] * 9 + [340])
