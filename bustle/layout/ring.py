from bustle.params import GuardRing, snap
from bustle.params.placement import Row
from bustle.layout.draw import column_wire, device_row, pin, ring, strap

MARGIN = 0.6


def draw(cell, params: GuardRing):
    if params.dummies != 2:
        raise ValueError("the guard ring cell draws its dummies as one row with one dummy at each end")
    polarity = "n" if params.ring == "p" else "p"
    rail = params.rail

    # dummy row, every terminal on the rail
    row = Row("dummies", "dummy", (), rail)
    drawn = device_row(cell, polarity, row, params.dummy_w, params.dummy_l, None, rail, 0.0, 0.0)
    left = snap(-MARGIN)
    lines = strap(cell, drawn, -1, {}, rail_line=left)
    middle = drawn.columns[1][0]
    column_wire(cell, middle, lines["dummy"][2], drawn.bottom + 0.1)

    # ring and rail
    inner = (left, snap(lines["dummy"][2] - MARGIN), snap(drawn.right + MARGIN), snap(drawn.top + 0.18 + MARGIN))
    outer = ring(cell, params.ring, inner, params.width)
    pin(cell, "metal1", rail, outer[0], outer[1], outer[2], inner[1])
