# ring's Metal1 link to the vss track moved into a subcell placed back in place
import klayout.db as db

from bustle.params import TRIM_MIRROR_N
from edit import layer, ring_frame, top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "PASS"


def make(layout):
    cell = top_cell(layout)
    frame = ring_frame(cell)
    side = frame.side("right")
    shapes = cell.shapes(layer(layout, "metal1"))
    links = [shape for shape in shapes.each() if shape.bbox().overlaps(side) and shape.bbox().overlaps(frame.inner)]
    if len(links) != 1:
        raise ValueError(f"expected one Metal1 link into the ring's right side, found {len(links)}")
    link = layout.create_cell("rail_link")
    link.shapes(layer(layout, "metal1")).insert(links[0])
    shapes.erase(links[0])
    cell.insert(db.CellInstArray(link.cell_index(), db.Trans()))
