# left dummy of the lowest nmos mirror row under pSD, so that its source and drain are p+
import klayout.db as db

from bustle.params import TRIM_MIRROR_N
from edit import device_rows, draw, top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "dummy missing"


def make(layout):
    cell = top_cell(layout)
    row = device_rows(cell)[0]
    gate, neighbour = row.gates[0], row.gates[1]
    edge = (gate.right + neighbour.left) // 2
    draw(cell, "psd", db.Box(row.box.left - 300, row.box.bottom - 300, edge, row.box.top + 300))
