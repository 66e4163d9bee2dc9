from bustle.params import RULES, ResistorArray, snap
from bustle.layout.draw import cut_array, microns, pcell, pin, rect, ring, ring_box

# units side by side at the GatPoly space (Gat.b), where their SalBlock, EXTBlock and pSD merge
SPACE = RULES["poly_space"]

# head Metal1 of the kit's rppd beyond each end of its body: contact bar 0.2 from the SalBlock, 0.07 of Metal1 past it
HEAD_NEAR = 0.13
HEAD_FAR = 0.43
HEAD_INSET = 0.02

LINE = 0.3
PIN_DROP = 1.3
PIN_HEIGHT = 1.0
END_INSET = 0.1
END_WIDTH = 1.6


def heads(params, x):
    """Metal1 boxes (x1, y1, x2, y2) of a unit's bottom and top heads."""
    left, right = snap(x + HEAD_INSET), snap(x + params.w - HEAD_INSET)
    return ((left, -HEAD_FAR, right, -HEAD_NEAR),
            (left, snap(params.l + HEAD_NEAR), right, snap(params.l + HEAD_FAR)))


def via(cell, x, head):
    """Via1 at x on the middle of a head."""
    half = RULES["via1_size"] / 2
    middle = (head[1] + head[3]) / 2
    rect(cell, "via1", x - half, middle - half, x + half, middle + half)


def vertical(cell, x, y1, y2):
    rect(cell, "metal2", x - LINE / 2, y1, x + LINE / 2, y2)


def draw(cell, params: ResistorArray):
    if params.connection == "series" and params.units % 2:
        raise ValueError("a ladder is drawn with an even number of units, so that both of its ends are at the bottom")
    pitch = snap(params.w + SPACE)
    count = params.units + 2 * params.dummies
    unit = {"w": microns(params.w), "l": microns(params.l), "b": 0}
    origins = [snap(index * pitch) for index in range(count)]
    for x in origins:
        pcell(cell, "rppd", unit, x, 0.0)
    active = origins[params.dummies:params.dummies + params.units]
    dummies = origins[:params.dummies] + origins[params.dummies + params.units:]

    # straps, and in a ladder a Metal2 line over the middle of every unit, dummies too, so that each sees the same metal
    if params.connection == "series":
        over = snap(params.l + HEAD_FAR)
        pins = series(cell, params, active, snap(-HEAD_FAR - PIN_DROP), over)
        for x in dummies:
            centre = snap(x + params.w / 2)
            for head in heads(params, x):
                via(cell, centre, head)
            vertical(cell, centre, -HEAD_FAR, over)
    else:
        pins = parallel(cell, params, active)

    # ring tight around the array; dummy heads reach its left and right sides
    inner = ring_box(cell, params.ring)
    outer = ring(cell, params.ring, inner, params.ring_width)
    for x in dummies:
        for x1, y1, x2, y2 in heads(params, x):
            if x < active[0]:
                rect(cell, "metal1", inner[0] - 0.1, y1, x2, y2)
            else:
                rect(cell, "metal1", x1, y1, inner[2] + 0.1, y2)

    # ports
    for net, (metal, *box) in pins:
        pin(cell, metal, net, *box)
    pin(cell, "metal1", params.rail, outer[0], outer[1], outer[2], inner[1])


def series(cell, params, active, bottom, over):
    """Serpentine of the units: tap K joins units K-1 and K, on top for odd K and at the bottom for even K.

    Every tap comes down to the bottom edge on Metal2, on a line over the left unit of the two that it joins.
    An inner tap's via sits over the gap between the two units, so that its strap adds the same resistance to
    each; the line reaches it with a short jog. The end taps carry the ladder current, so each lands on a wide
    line through a row of vias at the outer end of its head.
    """
    pins = []
    for tap in range(params.units + 1):
        left = active[max(tap - 1, 0)]
        right = active[min(tap, params.units - 1)]
        side = tap % 2
        head_left = heads(params, left)[side]
        head_right = heads(params, right)[side]
        rect(cell, "metal1", head_left[0], head_left[1], head_right[2], head_left[3])
        x = snap(left + params.w / 2)
        if 0 < tap < params.units:
            gap = snap(right - SPACE / 2)
            via(cell, gap, head_left)
            rect(cell, "metal2", x - LINE / 2, head_left[1], gap + LINE / 2, head_left[3])
            vertical(cell, x, bottom, over)
            pins.append((f"t{tap}", ("metal2", x - LINE / 2, bottom, x + LINE / 2, bottom + PIN_HEIGHT)))
        else:
            pins.append((f"t{tap}", end_tap(cell, tap, x, head_left, bottom, over)))
    return pins


def end_tap(cell, tap, x, head, bottom, over):
    """Wide line and via row at the outer end of an end tap's head; the last unit's own line is a stub on it."""
    if tap == 0:
        x1 = snap(head[0] + END_INSET)
    else:
        x1 = snap(head[2] - END_INSET - END_WIDTH)
        via(cell, x, head)
        vertical(cell, x, -HEAD_FAR, over)
    x2 = snap(x1 + END_WIDTH)
    rect(cell, "metal2", x1, bottom, x2, head[3])
    cut_array(cell, "via1", x1, head[1], x2, head[3], RULES["m2_over_via1_end"],
              (head[3] - head[1] - RULES["via1_size"]) / 2)
    return ("metal2", x1, bottom, x2, bottom + PIN_HEIGHT)


def parallel(cell, params, active):
    """All top heads on a and all bottom heads on b, each as one Metal1 strap with its pin at the middle."""
    pins = []
    middle = snap((active[0] + active[-1] + params.w) / 2)
    for net, side in (("b", 0), ("a", 1)):
        first = heads(params, active[0])[side]
        last = heads(params, active[-1])[side]
        rect(cell, "metal1", first[0], first[1], last[2], first[3])
        pins.append((net, ("metal1", middle - 0.5, first[1], middle + 0.5, first[3])))
    return pins
