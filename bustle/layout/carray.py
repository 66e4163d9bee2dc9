import math

import klayout.db as db

from bustle.params import GRID, RULES, snap
from bustle.layout.draw import LIBRARY, cut_array, layer, microns, pcell, pin, rect


def snap_up(value):
    return snap(math.ceil(round(value / GRID, 6)) * GRID)


def topvia2(cell, x, y):
    half = RULES["topvia2_size"] / 2
    rect(cell, "topvia2", x - half, y - half, x + half, y + half)


def plate(layout, unit):
    """TopMetal1 box of the kit's cmim of the given side, relative to its MIM's lower left corner."""
    device = layout.create_cell("cmim", LIBRARY, unit_parameters(unit))
    if device is None:
        raise RuntimeError(f"PCell library {LIBRARY} is not loaded; set KLAYOUT_PATH to the kit's klayout folder")
    box = db.Region(device.begin_shapes_rec(layer(layout, "topmetal1"))).bbox().to_dtype(layout.dbu)
    return snap(box.left), snap(box.bottom), snap(box.right), snap(box.top)


def unit_parameters(unit):
    return {"w": microns(unit), "l": microns(unit)}


def draw(cell, params):
    unit = params.unit
    ring = params.dummies
    columns = len(params.pattern) + 2 * ring
    rows = params.rows + 2 * ring

    # pitch, with the plates of neighbouring units a TopMetal1 space apart
    left, bottom, right, top = plate(cell.layout(), unit)
    inset = min(left, bottom, unit - right, unit - top)
    gap = snap_up(max(RULES["mim_space"], RULES["topmetal1_space"] - 2 * inset, RULES["topmetal1_to_mim"] - inset))
    pitch = snap(unit + gap)
    bridge = max(RULES["topmetal2_width"], RULES["topvia2_size"] + 2 * RULES["topmetal2_over_topvia2"])
    landing = RULES["topvia2_size"] + 2 * RULES["topmetal1_over_topvia2"]
    if right - left < landing or pitch - bridge < RULES["topmetal2_space"]:
        raise ValueError(f"a {unit:g} um unit is too small for the TopMetal2 bridges")

    def plate_x(column):
        return snap(column * pitch + left), snap(column * pitch + right)

    def plate_y(row):
        return snap(row * pitch + bottom), snap(row * pitch + top)

    # units
    for column in range(columns):
        for row in range(rows):
            pcell(cell, "cmim", unit_parameters(unit), column * pitch, row * pitch)
    grid_right = snap((columns - 1) * pitch + unit)
    grid_top = snap((rows - 1) * pitch + unit)

    # top plate strip of each active column
    first_row, last_row = ring, ring + params.rows - 1
    for index in range(len(params.pattern)):
        x1, x2 = plate_x(ring + index)
        rect(cell, "topmetal1", x1, plate_y(first_row)[0], x2, plate_y(last_row)[1])

    # dummy top plates joined in one frame
    low, high = plate_y(0)[0], plate_y(rows - 1)[1]
    west, east = plate_x(0)[0], plate_x(columns - 1)[1]
    rect(cell, "topmetal1", west, low, east, plate_y(ring - 1)[1])
    rect(cell, "topmetal1", west, plate_y(rows - ring)[0], east, high)
    rect(cell, "topmetal1", west, low, plate_x(ring - 1)[1], high)
    rect(cell, "topmetal1", plate_x(columns - ring)[0], low, east, high)

    # frame tied down to the bottom plates beside the grid
    via = RULES["topvia1_size"]
    via_clear = RULES["topmetal1_to_mim"]
    ledge = via_clear + via + RULES["topmetal1_over_topvia1"]
    sheet = max(RULES["m5_over_mim"], via_clear + via + RULES["m5_over_topvia1"])
    margin = RULES["topmetal1_over_topvia1"]
    for x1, x2, via_x in ((-ledge, west, -via_clear - via), (east, grid_right + ledge, grid_right + via_clear)):
        rect(cell, "topmetal1", x1, low, x2, high)
        cut_array(cell, "topvia1", via_x, low + margin, via_x + via, high - margin, 0.0, 0.0)
    rect(cell, "metal5", -sheet, -RULES["m5_over_mim"], grid_right + sheet, grid_top + RULES["m5_over_mim"])

    # group buses beyond the dummies, a above and b below, a TopMetal1 space off the frame
    bus = max(RULES["topmetal1_width"], RULES["topvia2_size"] + 2 * RULES["topmetal1_over_topvia2"])
    bus_clear = max(RULES["topmetal1_to_mim"], RULES["topmetal1_space"] - inset)
    a_low = snap_up(grid_top + bus_clear)
    b_high = -snap_up(bus_clear)
    buses = {"a": (a_low, snap(a_low + bus)), "b": (snap(b_high - bus), b_high)}
    span = (plate_x(ring)[0], plate_x(ring + len(params.pattern) - 1)[1])
    for group, (y1, y2) in buses.items():
        rect(cell, "topmetal1", span[0], y1, span[1], y2)
        pin(cell, "topmetal1", f"top_{group}", span[0], y1, span[1], y2)

    # The dummy frame closes the columns in on TopMetal1, so each column crosses it to its bus in
    # TopMetal2, from a via in the middle of its end unit.
    reach = RULES["topvia2_size"] / 2 + RULES["topmetal2_over_topvia2"]
    for index, group in enumerate(params.pattern):
        column = ring + index
        centre_x = snap(column * pitch + unit / 2)
        end_row = last_row if group == "a" else first_row
        start_y = snap(end_row * pitch + unit / 2)
        bus_y = snap(sum(buses[group]) / 2)
        topvia2(cell, centre_x, start_y)
        topvia2(cell, centre_x, bus_y)
        rect(cell, "topmetal2", centre_x - bridge / 2, min(start_y, bus_y) - reach,
             centre_x + bridge / 2, max(start_y, bus_y) + reach)

    # bottom plates' pin on the sheet beside the grid
    edge = RULES["m5_over_mim"]
    pin(cell, "metal5", "bottom", -sheet, -edge, -edge, grid_top + edge)
