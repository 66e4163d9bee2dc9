# vss text moved to the lower left corner of its pin box, on the edge of the Metal2 track
import klayout.db as db

from bustle.params import TRIM_MIRROR_N
from edit import top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "PASS"


def make(layout):
    cell = top_cell(layout)
    index = layout.layer(10, 2)
    shapes = cell.shapes(index)
    label = [shape for shape in shapes.each() if shape.is_text() and shape.text_string == "vss"]
    pins = [shape.bbox() for shape in shapes.each() if not shape.is_text() and shape.bbox().contains(label[0].text_pos)]
    if len(label) != 1 or len(pins) != 1:
        raise ValueError("expected one vss text on one pin box")
    corner = pins[0].p1
    shapes.erase(label[0])
    shapes.insert(db.Text("vss", db.Trans(db.Vector(corner))))
