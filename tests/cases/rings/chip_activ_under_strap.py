# chip-level Activ patch under the gate strap of the third mirror row
import klayout.db as db

from bustle.params import TRIM_MIRROR_N
from edit import device_rows, draw, region, top_cell, wrap

SOURCE = TRIM_MIRROR_N
ANSWER = "devices outside every registered cell"


def make(layout):
    cell = top_cell(layout)
    row = device_rows(cell)[2]
    patch = db.Box(-16300, row.box.top + 220, -15500, row.box.top + 610)
    if (region(cell, "gatpoly") & db.Region(patch)).is_empty():
        raise ValueError("the patch misses the strap")
    if not (region(cell, "cont") & db.Region(patch)).is_empty():
        raise ValueError("the patch reaches a contact")
    chip = wrap(layout)
    draw(chip, "activ", patch)
