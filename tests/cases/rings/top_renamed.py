# mirror top renamed to TOP
from bustle.params import TRIM_MIRROR_N
from edit import top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "no registered cell"


def make(layout):
    top_cell(layout).name = "TOP"
