# good nmos mirror as an R90 instance under chip
import klayout.db as db

from bustle.params import TRIM_MIRROR_N
from edit import wrap

SOURCE = TRIM_MIRROR_N
ANSWER = "PASS"


def make(layout):
    wrap(layout, db.DTrans(db.DTrans.R90, db.DVector(60.0, 30.0)))
