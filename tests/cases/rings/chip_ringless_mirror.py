# ringless nmos mirror under chip
from bustle.params import TRIM_MIRROR_N
from edit import remove_tap, top_cell, wrap

SOURCE = TRIM_MIRROR_N
ANSWER = "ring missing"


def make(layout):
    remove_tap(top_cell(layout))
    wrap(layout)
