# p-tap ring cell's dummy pair drawn as a subcell, and a second instance of that subcell placed loose in chip
import klayout.db as db

from bustle.params import RING_P
from edit import pair_cell, top_cell, wrap

SOURCE = RING_P
ANSWER = "devices outside every registered cell"


def make(layout):
    cell = top_cell(layout)
    pair = pair_cell(cell)

    chip = wrap(layout)
    chip.insert(db.CellInstArray(pair.cell_index(), db.Trans(db.Vector(cell.bbox().right + 10000, 0))))
