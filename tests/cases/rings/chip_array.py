# good nmos mirror placed as a 2 x 2 array under chip
import klayout.db as db

from bustle.params import TRIM_MIRROR_N
from edit import top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "PASS"


def make(layout):
    cell = top_cell(layout)
    held = cell.bbox()
    chip = layout.create_cell("chip")
    step_x = db.Vector(held.width() + 5000, 0)
    step_y = db.Vector(0, held.height() + 5000)
    chip.insert(db.CellInstArray(cell.cell_index(), db.Trans(), step_x, step_y, 2, 2))
