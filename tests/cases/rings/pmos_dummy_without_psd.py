# left dummy of the lowest pmos mirror row left out of pSD, so that its source and drain are n+
import klayout.db as db

from bustle.params import TRIM_MIRROR_P
from edit import cut, device_rows, top_cell

SOURCE = TRIM_MIRROR_P
ANSWER = "dummy missing"


def make(layout):
    cell = top_cell(layout)
    row = device_rows(cell)[0]
    gate, neighbour = row.gates[0], row.gates[1]
    edge = (gate.right + neighbour.left) // 2
    cut(cell, "psd", db.Box(row.box.left - 300, row.box.bottom - 300, edge, row.box.top + 300))
