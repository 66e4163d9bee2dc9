# good nmos mirror under chip
import klayout.db as db

from bustle.params import TRIM_MIRROR_N
from edit import wrap

SOURCE = TRIM_MIRROR_N
ANSWER = "PASS"


def make(layout):
    wrap(layout, db.DTrans(db.DVector(40.0, 25.0)))
