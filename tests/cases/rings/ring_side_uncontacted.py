# ring without contacts along its left side
import klayout.db as db

from bustle.params import TRIM_MIRROR_N
from edit import remove_shapes, ring_contacts, ring_frame, top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "ring not tied"


def make(layout):
    cell = top_cell(layout)
    left = db.Region(ring_frame(cell).column("left"))
    remove_shapes(cell, "cont", ring_contacts(cell) & left)
