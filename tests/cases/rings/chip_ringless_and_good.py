# good pmos mirror and ringless nmos mirror under chip
from bustle.params import TRIM_MIRROR_N, TRIM_MIRROR_P
from edit import add_built, place_beside, remove_tap, top_cell, wrap

SOURCE = TRIM_MIRROR_N
ANSWER = "ring missing"


def make(layout):
    remove_tap(top_cell(layout))
    chip = wrap(layout)
    place_beside(chip, add_built(layout, TRIM_MIRROR_P))
