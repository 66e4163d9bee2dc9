# ring Activ without contacts
from bustle.params import TRIM_MIRROR_N
from edit import remove_shapes, ring_contacts, top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "ring not tied"


def make(layout):
    cell = top_cell(layout)
    remove_shapes(cell, "cont", ring_contacts(cell))
