# left dummy of the lowest nmos mirror row under pSD, so that its source and drain are p+
from bustle.params import TRIM_MIRROR_N
from edit import device_rows, draw, left_dummy_implant, top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "dummy missing"


def make(layout):
    cell = top_cell(layout)
    draw(cell, "psd", left_dummy_implant(device_rows(cell)[0]))
