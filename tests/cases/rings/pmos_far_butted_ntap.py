# n+ tap butted to the left far diffusion of the lowest pmos mirror row, pSD stopped 20 nm beyond the old Activ edge
import klayout.db as db

from bustle.params import TRIM_MIRROR_P
from edit import contact_line, cut, device_rows, draw, region, top_cell

SOURCE = TRIM_MIRROR_P
ANSWER = "PASS"


def make(layout):
    cell = top_cell(layout)
    row = device_rows(cell)[0]
    box = row.box
    tap = db.Box(box.left - 500, box.bottom, box.left, box.top)
    zone = db.Region(db.Box(tap.left - 250, tap.bottom - 250, tap.right, tap.top + 250)) - db.Region(box)
    for name in ("activ", "gatpoly", "metal1"):
        if not (region(cell, name) & zone).is_empty():
            raise ValueError(f"{name} lies beside the tap")
    draw(cell, "activ", tap)
    cut(cell, "psd", db.Box(box.left - 400, box.bottom - 400, box.left - 20, box.top + 400))
    contact_line(cell, tap.left + 80, tap.bottom, tap.left + 240, tap.top)
    draw(cell, "metal1", db.Box(tap.left + 30, tap.bottom + 20, box.left + 50, tap.top - 20))
