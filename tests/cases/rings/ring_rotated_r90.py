# n-tap ring cell content turned by a quarter
import klayout.db as db

from bustle.params import RING_N
from edit import top_cell

SOURCE = RING_N
ANSWER = "PASS"


def make(layout):
    top_cell(layout).transform(db.Trans.R90)
