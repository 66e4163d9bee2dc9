# second vss pin, a Metal1 pin box and text on the ring's top side
import klayout.db as db

from bustle.params import TRIM_MIRROR_N
from edit import ring_frame, top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "PASS"

METAL1_PIN = (8, 2)


def make(layout):
    cell = top_cell(layout)
    side = ring_frame(cell).side("top")
    pad = db.Box(side.center().x - 1000, side.bottom, side.center().x + 1000, side.top)
    target = cell.shapes(layout.layer(*METAL1_PIN))
    target.insert(pad)
    target.insert(db.Text("vss", db.Trans(pad.center())))
