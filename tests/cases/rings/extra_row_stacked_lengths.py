# extra nmos row of two switch and cascode stacks, L 0.13 and 0.3 um in one diffusion, dummies of the switch L
from bustle.params import TRIM_MIRROR_N
from edit import add_row

SOURCE = TRIM_MIRROR_N
ANSWER = "PASS"

SWITCH, CASCODE = (130, 2000), (300, 2000)
GATES = [SWITCH, SWITCH, CASCODE, CASCODE, SWITCH, SWITCH, CASCODE, CASCODE, SWITCH, SWITCH]


def make(layout):
    add_row(layout, GATES, [340] + [380] * 9 + [340])
