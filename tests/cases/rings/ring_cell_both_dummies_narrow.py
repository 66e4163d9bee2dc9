# both dummies of the p-tap ring cell drawn 0.5 um wide, against the 1 um of its parameter set
import klayout.db as db

from bustle.params import RING_P
from edit import narrow_dummy, top_cell

SOURCE = RING_P
ANSWER = "dummy of the wrong size"


def make(layout):
    cell = top_cell(layout)
    narrow_dummy(layout, 0.5, RING_P.dummy_w)
    cell.transform(db.Trans.M90)
    narrow_dummy(layout, 0.5, RING_P.dummy_w)
    cell.transform(db.Trans.M90)
