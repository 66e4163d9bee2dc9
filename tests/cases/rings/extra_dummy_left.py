# second dummy added at the pitch beyond the left dummy of the lowest mirror row
import klayout.db as db

from bustle.params import TRIM_MIRROR_N
from edit import device_rows, draw, dummy_poly, inside, layer, region, top_cell, units

SOURCE = TRIM_MIRROR_N
ANSWER = "PASS"


def make(layout):
    cell = top_cell(layout)
    row = device_rows(cell)[0]
    box, gate = row.box, row.end("left")
    pitch = row.gates[1].center().x - gate.center().x
    margin = units(layout, 0.1)
    landing = region(cell, "via1") & db.Region(row.far_diffusion("left"))
    tracks = [shape.bbox() for shape in cell.shapes(layer(layout, "metal2")).each()
              if landing.bbox().inside(shape.bbox())]
    if landing.count() != 1 or len(tracks) != 1:
        raise ValueError("the far column has no single via onto one rail track")

    # copy of the dummy, its tie and its far column one pitch further out
    poly = dummy_poly(cell, gate).bbox()
    zone = db.Box(box.left - margin, poly.bottom, gate.right + margin // 2, poly.top)
    found = inside(cell, zone)
    if not found:
        raise ValueError("nothing of the dummy found")
    for shapes, shape in found:
        shapes.insert(shape).transform(db.Trans(db.Vector(-pitch, 0)))
    draw(cell, "activ", db.Box(box.left - pitch, box.bottom, box.left, box.top))
    track = tracks[0]
    draw(cell, "metal2", db.Box(track.left - pitch, track.bottom, track.left, track.top))
