# ring cut from the rail, with a vss text dropped on its Metal1 loop
import klayout.db as db

from bustle.params import TRIM_MIRROR_N
from edit import layer, ring_frame, top_cell
from edit import text

SOURCE = TRIM_MIRROR_N
ANSWER = "ring not tied"


def make(layout):
    cell = top_cell(layout)
    frame = ring_frame(cell)
    side = frame.side("right")
    shapes = cell.shapes(layer(layout, "metal1"))
    links = [shape for shape in shapes.each() if shape.bbox().overlaps(side) and shape.bbox().overlaps(frame.inner)]
    if len(links) != 1:
        raise ValueError(f"expected one Metal1 link into the ring's right side, found {len(links)}")
    shapes.erase(links[0])
    bottom = frame.side("bottom").center()
    text(cell, (8, 25), "vss", bottom)
