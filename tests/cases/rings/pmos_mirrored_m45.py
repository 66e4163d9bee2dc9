# pmos mirror content mirrored about the 45 degree axis
import klayout.db as db

from bustle.params import TRIM_MIRROR_P
from edit import top_cell

SOURCE = TRIM_MIRROR_P
ANSWER = "PASS"


def make(layout):
    top_cell(layout).transform(db.Trans.M45)
