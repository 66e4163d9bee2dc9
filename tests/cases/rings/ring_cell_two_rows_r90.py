# p-tap ring cell with two strapped dummy pairs, content turned by a quarter
import klayout.db as db

from bustle.params import RING_P
from edit import two_row_ring_cell

SOURCE = RING_P
ANSWER = "PASS"


def make(layout):
    two_row_ring_cell(layout).transform(db.Trans.R90)
