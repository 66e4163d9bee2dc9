# nmos mirror content mirrored about the x axis
import klayout.db as db

from bustle.params import TRIM_MIRROR_N
from edit import top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "PASS"


def make(layout):
    top_cell(layout).transform(db.Trans.M0)
