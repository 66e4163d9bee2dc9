# mirror top renamed in upper case
from bustle.params import TRIM_MIRROR_N
from edit import top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "no registered cell"


def make(layout):
    cell = top_cell(layout)
    cell.name = cell.name.upper()
