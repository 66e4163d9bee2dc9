# outer corners of the ring chamfered at 45 degrees, corner contacts kept clear
import klayout.db as db

from bustle.params import TRIM_MIRROR_N
from edit import cut, region, remove_shapes, ring_frame, top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "PASS"


def make(layout):
    cell = top_cell(layout)
    frame = ring_frame(cell)
    outer = frame.outer
    size = 300
    corners = db.Region()
    corners.insert(db.Polygon([db.Point(outer.left, outer.bottom), db.Point(outer.left + size, outer.bottom),
                               db.Point(outer.left, outer.bottom + size)]))
    corners.insert(db.Polygon([db.Point(outer.right, outer.bottom), db.Point(outer.right, outer.bottom + size),
                               db.Point(outer.right - size, outer.bottom)]))
    corners.insert(db.Polygon([db.Point(outer.left, outer.top), db.Point(outer.left, outer.top - size),
                               db.Point(outer.left + size, outer.top)]))
    corners.insert(db.Polygon([db.Point(outer.right, outer.top), db.Point(outer.right - size, outer.top),
                               db.Point(outer.right, outer.top - size)]))
    for name in ("activ", "metal1"):
        cut(cell, name, corners)
    near = region(cell, "cont") & corners.sized(70)
    if not near.is_empty():
        remove_shapes(cell, "cont", near)
