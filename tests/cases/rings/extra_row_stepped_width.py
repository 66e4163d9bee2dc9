# extra nmos row stepped from W 2 um to W 4 um at a shared column, each dummy as wide as its neighbour
from bustle.params import TRIM_MIRROR_N
from edit import add_row

SOURCE = TRIM_MIRROR_N
ANSWER = "PASS"


def make(layout):
    add_row(layout, [(500, 2000)] * 4 + [(500, 4000)] * 6, [340, 380, 380, 380, 600, 380, 380, 380, 380, 380, 340])
