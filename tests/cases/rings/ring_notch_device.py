# loose nmos pair drawn in the notch of a stepped ring, outside the ring
import klayout.db as db

from bustle.params import TRIM_MIRROR_N
from edit import draw, notch_ring

SOURCE = TRIM_MIRROR_N
ANSWER = "device outside ring"


def make(layout):
    cell = notch_ring(layout)

    # two fingers of W 1 um and L 0.5 um, well clear of the walls
    draw(cell, "activ", db.Box(5000, 32600, 7060, 33600))
    draw(cell, "gatpoly", db.Box(5340, 32420, 5840, 33780), db.Box(6220, 32420, 6720, 33780))
