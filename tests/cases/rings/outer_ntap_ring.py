# nmos mirror inside a second, outer n-tap ring in an NWell ring, tied to vdd in Metal2
import klayout.db as db

from bustle.params import TRIM_MIRROR_N
from edit import box_ring, draw, draw_tap_ring, enlarged, ring_frame, top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "PASS"


def make(layout):
    cell = top_cell(layout)
    ptap = ring_frame(cell).outer
    inner = enlarged(ptap, 860)
    outer = enlarged(ptap, 1360)
    draw_tap_ring(cell, outer, inner)
    draw(cell, "nwell", box_ring(enlarged(ptap, 1600), enlarged(ptap, 620)))

    # vdd pin track out over the p-tap ring to the left side of the n-tap ring
    x = (outer.left + inner.left) // 2
    draw(cell, "metal2", db.Box(x - 150, 29850, -24500, 30150))
    draw(cell, "via1", db.Box(x - 95, 29905, x + 95, 30095))
