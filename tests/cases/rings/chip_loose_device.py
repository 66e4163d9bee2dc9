# good nmos mirror under chip, one nmos drawn in chip
import klayout.db as db

from bustle.params import TRIM_MIRROR_N
from edit import draw, units, wrap

SOURCE = TRIM_MIRROR_N
ANSWER = "devices outside every registered cell"


def make(layout):
    chip = wrap(layout)
    held = chip.bbox()
    x = held.right + units(layout, 10.0)
    y = held.bottom + units(layout, 20.0)
    draw(chip, "activ", db.Box(x, y, x + units(layout, 0.8), y + units(layout, 1.0)))
    draw(chip, "gatpoly", db.Box(x + units(layout, 0.335), y - units(layout, 0.18),
                                 x + units(layout, 0.465), y + units(layout, 1.18)))
