# ring's Metal1 link to the vss track replaced by a via stack up to a Metal5 strap and back down onto the track
import klayout.db as db

from bustle.params import TRIM_MIRROR_N
from edit import draw, layer, rail_link, region, ring_frame, top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "PASS"

UPPER = ("metal3", "metal4", "metal5")


def stack(cell, x, y, lowest):
    """Vias from the given metal up to Metal5 at x, y, with 0.4 um landing pads."""
    names = ["metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5"]
    for name in names[names.index(lowest) + 1:]:
        size = 95 if name.startswith("via") else 200
        draw(cell, name, db.Box(x - size, y - size, x + size, y + size))


def make(layout):
    cell = top_cell(layout)
    frame = ring_frame(cell)
    side = frame.side("right")
    shapes, link = rail_link(cell)
    shapes.erase(link)

    track = [shape.bbox() for shape in cell.shapes(layer(layout, "metal2")).each()
             if shape.bbox().left > 27000 and shape.bbox().height() > 5000]
    if len(track) != 1:
        raise ValueError("expected one vertical vss track in Metal2")
    y = 3500
    ring_x = side.center().x
    track_x = track[0].center().x
    strap = db.Box(track_x - 200, y - 200, ring_x + 200, y + 200)
    for name in UPPER:
        if not (region(cell, name) & db.Region(strap.enlarged(db.Vector(500, 500)))).is_empty():
            raise ValueError(f"{name} lies at the strap")

    # up from the ring, across in Metal5, down to the track
    stack(cell, ring_x, y, "metal1")
    stack(cell, track_x, y, "metal2")
    draw(cell, "metal5", strap)
