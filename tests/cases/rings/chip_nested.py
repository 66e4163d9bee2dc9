# good nmos mirror turned inside block, block under chip
import klayout.db as db

from bustle.params import TRIM_MIRROR_N
from edit import wrap

SOURCE = TRIM_MIRROR_N
ANSWER = "PASS"


def make(layout):
    wrap(layout, db.DTrans.R270, name="block")
    wrap(layout, db.DTrans(db.DVector(15.0, 80.0)))
