# nmos mirror flattened into chip
from bustle.params import TRIM_MIRROR_N
from edit import wrap

SOURCE = TRIM_MIRROR_N
ANSWER = "no registered cell"


def make(layout):
    chip = wrap(layout)
    chip.flatten(True)
    if layout.cell(SOURCE.name) is not None:
        raise ValueError("the mirror cell outlived the flattening")
