# extra nmos row of four two-finger devices whose shared drain columns are 0.6 um against 0.38 um source columns
from bustle.params import TRIM_MIRROR_N
from edit import add_row

SOURCE = TRIM_MIRROR_N
ANSWER = "PASS"


def make(layout):
    add_row(layout, [(500, 2000)] * 10, [340] + [380, 600] * 4 + [380, 340])
