# far diffusion of the second mirror row run out and butted to the ring's left side
import klayout.db as db

from bustle.params import TRIM_MIRROR_N
from edit import device_rows, draw, region, ring_frame, top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "PASS"


def make(layout):
    cell = top_cell(layout)
    frame = ring_frame(cell)
    row = device_rows(cell)[1]
    strip = db.Box(frame.inner.left, row.box.bottom, row.box.left, row.box.top)
    for name in ("gatpoly", "cont", "activ"):
        if not (region(cell, name) & db.Region(strip.enlarged(db.Vector(-10, -10)))).is_empty():
            raise ValueError(f"{name} lies in the strip")
    draw(cell, "activ", strip)
