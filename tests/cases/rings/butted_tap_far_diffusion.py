# p+ tap butted to the far diffusion of the second mirror row, inside the ring and clear of it
import klayout.db as db

from bustle.params import TRIM_MIRROR_N
from edit import device_rows, draw, region, top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "PASS"


def make(layout):
    cell = top_cell(layout)
    row = device_rows(cell)[1]
    tap = db.Box(row.box.left - 600, row.box.bottom, row.box.left, row.box.top)
    for name in ("gatpoly", "cont", "activ"):
        if not (region(cell, name) & db.Region(tap.enlarged(db.Vector(-10, -10)))).is_empty():
            raise ValueError(f"{name} lies where the tap goes")
    draw(cell, "activ", tap)
    draw(cell, "psd", db.Box(tap.left - 30, tap.bottom - 30, row.box.left - 20, tap.top + 30))
