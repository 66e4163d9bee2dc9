# both mirrors under chip, the pmos one turned
import klayout.db as db

from bustle.params import TRIM_MIRROR_N, TRIM_MIRROR_P
from edit import add_built, place_beside, wrap

SOURCE = TRIM_MIRROR_N
ANSWER = "PASS"


def make(layout):
    chip = wrap(layout)
    place_beside(chip, add_built(layout, TRIM_MIRROR_P), db.DTrans.R90)
