from collections import namedtuple

Corner = namedtuple("Corner", "process passives temperature vdd")

# the specification's corners, and the headroom case of the crossings (temperature in C, supply in V)
CORNERS = {
    "tt": Corner("tt", "typ", 27.0, 1.2),
    "ss_hot": Corner("ss", "wcs", 85.0, 1.2),
    "ff_cold": Corner("ff", "bcs", -40.0, 1.2),
}
CASES = {"headroom": Corner("ss", "wcs", -40.0, 1.14)}
