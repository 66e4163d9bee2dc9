# p-tap ring cell content turned by three quarters
import klayout.db as db

from bustle.params import RING_P
from edit import top_cell

SOURCE = RING_P
ANSWER = "PASS"


def make(layout):
    top_cell(layout).transform(db.Trans.R270)
