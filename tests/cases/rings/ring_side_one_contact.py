# ring with a single contact left along its left side
import klayout.db as db

from bustle.params import TRIM_MIRROR_N
from edit import remove_shapes, ring_contacts, ring_frame, top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "PASS"


def make(layout):
    cell = top_cell(layout)
    left = ring_contacts(cell) & db.Region(ring_frame(cell).column("left"))
    if left.count() < 2:
        raise ValueError("the left side holds fewer than two contacts")
    contacts = sorted(left.each(), key=lambda polygon: polygon.bbox().bottom)
    kept = db.Region(contacts[len(contacts) // 2])
    remove_shapes(cell, "cont", left - kept)
