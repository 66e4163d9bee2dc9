# left dummy of the lowest pmos mirror row left out of pSD, so that its source and drain are n+
from bustle.params import TRIM_MIRROR_P
from edit import cut, device_rows, left_dummy_implant, top_cell

SOURCE = TRIM_MIRROR_P
ANSWER = "dummy missing"


def make(layout):
    cell = top_cell(layout)
    cut(cell, "psd", left_dummy_implant(device_rows(cell)[0]))
