# p-tap crossbar between the second and third mirror rows, joined to both sides of the ring
import klayout.db as db

from bustle.params import TRIM_MIRROR_N
from edit import device_rows, draw, region, ring_frame, top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "PASS"


def make(layout):
    cell = top_cell(layout)
    frame = ring_frame(cell)
    rows = device_rows(cell)
    middle = (rows[1].box.top + rows[2].box.bottom) // 2
    bar = db.Box(frame.inner.left, middle - 250, frame.inner.right, middle + 250)
    if not (region(cell, "gatpoly") & db.Region(bar.enlarged(db.Vector(0, 70)))).is_empty():
        raise ValueError("GatPoly lies within poly_to_activ of the crossbar")
    if not (region(cell, "activ") & db.Region(bar.enlarged(db.Vector(0, 210)))).is_empty():
        raise ValueError("Activ lies within activ_space of the crossbar")
    draw(cell, "activ", bar)
    draw(cell, "psd", bar.enlarged(db.Vector(0, 50)))
