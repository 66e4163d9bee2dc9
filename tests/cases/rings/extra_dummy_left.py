# second dummy added at the pitch beyond the left dummy of the lowest mirror row
import klayout.db as db

from bustle.params import TRIM_MIRROR_N
from edit import device_rows, draw, inside, left_dummy_zone, rail_track, top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "PASS"


def make(layout):
    cell = top_cell(layout)
    row = device_rows(cell)[0]
    box, gate = row.box, row.end("left")
    pitch = row.gates[1].center().x - gate.center().x
    track = rail_track(cell, row)

    # copy of the dummy, its tie and its far column one pitch further out
    zone = left_dummy_zone(cell, row)
    found = inside(cell, zone)
    if not found:
        raise ValueError("nothing of the dummy found")
    for shapes, shape in found:
        shapes.insert(shape).transform(db.Trans(db.Vector(-pitch, 0)))
    draw(cell, "activ", db.Box(box.left - pitch, box.bottom, box.left, box.top))
    draw(cell, "metal2", db.Box(track.left - pitch, track.bottom, track.left, track.top))
