# p-tap crossbar between the second and third mirror rows, and a gap in the ring's left side below it
import klayout.db as db

from bustle.params import TRIM_MIRROR_N
from edit import device_rows, draw, ring_frame, top_cell, trim_ring

SOURCE = TRIM_MIRROR_N
ANSWER = "ring open"


def make(layout):
    cell = top_cell(layout)
    frame = ring_frame(cell)
    rows = device_rows(cell)
    side = frame.side("left")
    gap = rows[0].box.center().y
    trim_ring(cell, db.Box(side.left, gap - 500, side.right, gap + 500))

    middle = (rows[1].box.top + rows[2].box.bottom) // 2
    bar = db.Box(frame.inner.left, middle - 250, frame.inner.right, middle + 250)
    draw(cell, "activ", bar)
    draw(cell, "psd", bar.enlarged(db.Vector(0, 50)))
