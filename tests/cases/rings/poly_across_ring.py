# GatPoly wire of the cell run out across the ring's right side, ring contacts beside it cleared
import klayout.db as db

from bustle.params import RULES, TRIM_MIRROR_N
from edit import draw, region, remove_shapes, ring_frame, top_cell, units

SOURCE = TRIM_MIRROR_N
ANSWER = "ring open"


def make(layout):
    cell = top_cell(layout)
    frame = ring_frame(cell)
    wire = db.Box(frame.inner.right - 400, 20000, frame.outer.right + 400, 20130)
    clearance = db.Region(wire.enlarged(db.Vector(0, units(layout, RULES["cont_to_gate"]))))
    remove_shapes(cell, "cont", region(cell, "cont") & clearance & db.Region(frame.side("right")))
    draw(cell, "gatpoly", wire)
