# ring's Metal1 link to the vss track moved into a subcell placed back in place
import klayout.db as db

from bustle.params import TRIM_MIRROR_N
from edit import layer, rail_link, top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "PASS"


def make(layout):
    cell = top_cell(layout)
    shapes, found = rail_link(cell)
    link = layout.create_cell("rail_link")
    link.shapes(layer(layout, "metal1")).insert(found)
    shapes.erase(found)
    cell.insert(db.CellInstArray(link.cell_index(), db.Trans()))
