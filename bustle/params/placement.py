from dataclasses import dataclass

SWITCH_ROWS = 2
CASCODE_ROWS = 2


@dataclass(frozen=True)
class Row:
    """One row of two-finger devices abutted on their outer columns, with a one-finger dummy at each end."""
    name: str
    kind: str
    labels: tuple
    outer: str


def spread(counts):
    """Order group labels so that each group is spread evenly along a row."""
    slots = []
    for label, count in counts.items():
        for index in range(count):
            slots.append(((index + 0.5) / count, label))
    return [label for _, label in sorted(slots, key=lambda slot: slot[0])]


def common_centroid(counts):
    """Symmetric row order; at most one group may have an odd count and it takes the centre."""
    odd = [label for label, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise ValueError(f"groups {odd} have odd counts; only one can sit at the centre")
    half = spread({label: count // 2 for label, count in counts.items() if count // 2})
    return half + odd + half[::-1]


def centre_share(count, rows):
    """Even share of a group for the centre row that leaves the same count for every other row."""
    if rows == 1:
        return count
    choices = [share for share in range(0, count + 1, 2) if (count - share) % (rows - 1) == 0]
    if not choices:
        raise ValueError(f"a group of {count} pairs cannot be split over {rows} rows point-symmetrically")
    return min(choices, key=lambda share: abs(share - count / rows))


def point_symmetric(counts, centre, rows):
    """Orders of an odd number of rows whose every group has its centroid at the array's centre.

    The centre label takes the middle of the middle row; rows at equal distance above and below the
    middle are each other's reverse, so the array is symmetric about its centre point.
    """
    if rows % 2 == 0:
        raise ValueError(f"{rows} rows have no middle row for the centre device")
    middle = {centre: 1}
    outer = {}
    for label, count in counts.items():
        if count % 2:
            raise ValueError(f"group {label} has an odd count of {count} pairs")
        share = centre_share(count, rows)
        if share:
            middle[label] = share
        if count - share:
            outer[label] = (count - share) // (rows - 1)
    orders = []
    for _ in range(rows // 2):
        orders.append(spread(outer))
    middle_row = common_centroid(middle)
    return orders + [middle_row] + [order[::-1] for order in orders[::-1]]


def split_rows(counts, rows):
    """Rows of one symmetric order, each holding an equal share of every group.

    The layout runs one column wire through all the rows, so they must match column for column. A plain
    spread is not symmetric where two groups tie for a slot, and its reverse would then differ.
    """
    share = {}
    for label, count in counts.items():
        if count % rows:
            raise ValueError(f"group {label} of {count} pairs does not split over {rows} rows")
        share[label] = count // rows
    order = common_centroid(share)
    return [list(order) for _ in range(rows)]


def unit_pairs(params):
    pairs = {"fixed": params.fixed_units * params.unit_fingers // 2}
    for bit, units in enumerate(params.leg_units):
        pairs[f"leg{bit}"] = units * params.unit_fingers // 2
    return pairs


def rows(params):
    """Every device row of a trim mirror, from the reference side up; schematic and layout read this."""
    plan = []
    mirror = point_symmetric(unit_pairs(params), "ref", params.mirror_rows)
    for index, order in enumerate(mirror):
        plan.append(Row(f"mirror{index}", "mirror", tuple(order), params.rail))
    for index, order in enumerate(split_rows(unit_pairs(params), SWITCH_ROWS)):
        plan.append(Row(f"switch{index}", "switch", tuple(order), "a"))
    cascodes = params.units * params.unit_fingers // 2
    for index in range(CASCODE_ROWS):
        plan.append(Row(f"cascode{index}", "cascode", ("out",) * (cascodes // CASCODE_ROWS), "a"))
    reference = params.reference_fingers // 2
    plan.append(Row("refswitch", "switch", ("ref",) * reference, "cr"))
    plan.append(Row("refcascode", "cascode", ("ref",) * reference, "cr"))
    amplifier = params.amplifier_fingers // 2
    plan.append(Row("amplifier", "amplifier", tuple(common_centroid({"ref": amplifier, "out": amplifier})),
                    params.rail))
    return plan


def size(params, kind):
    """Finger width and length of a row kind (um)."""
    return {
        "mirror": (params.finger_w, params.l),
        "switch": (params.switch_w, params.switch_l),
        "cascode": (params.cascode_w, params.cascode_l),
        "amplifier": (params.amplifier_w, params.amplifier_l),
    }[kind]


def pair_nets(params, kind, label):
    """Middle column and gate net of a pair; its outer columns are the row's outer net."""
    trims = dict(zip([f"leg{bit}" for bit in range(params.bits)], params.trim_ports))
    if kind == "mirror":
        return ("ar", "iref") if label == "ref" else (label, "gate")
    if kind == "switch":
        if label == "ref":
            return "ar", params.far_rail
        return label, params.far_rail if label == "fixed" else trims[label]
    if kind == "cascode":
        return ("iref", "gr") if label == "ref" else ("out", "go")
    if kind == "amplifier":
        return ("gr", "cr") if label == "ref" else ("go", "a")
    raise KeyError(f"no row kind {kind!r}")


def loads(params):
    """Load resistors of the two amplifiers: (name, net at the amplifier, net at the far rail)."""
    return [("loadref", "gr", params.far_rail), ("loadout", "go", params.far_rail)]


def pair_rows(params):
    """Tail row below, then the pair's row in ABBA order around their shared tail columns."""
    if params.fingers % 4:
        raise ValueError(f"{params.fingers} fingers a side cannot be placed as a common centroid of two-finger devices")
    if params.tail_fingers % 2:
        raise ValueError(f"the tail's {params.tail_fingers} fingers are not whole two-finger devices")
    side = params.fingers // 2
    return [
        Row("tail", "tail", ("tail",) * (params.tail_fingers // 2), params.rail),
        Row("pair", "pair", tuple(common_centroid({"a": side, "b": side})), "tail"),
    ]


def pair_label_nets(kind, label):
    """Middle column and gate net of a pair cell's two-finger device."""
    return {
        ("tail", "tail"): ("tail", "bias"),
        ("pair", "a"): ("drain_p", "inp"),
        ("pair", "b"): ("drain_n", "inn"),
    }[(kind, label)]


def cascode_rows(params):
    """Lower device's row below, the cascode's row above; both have the same finger count."""
    if params.fingers % 2:
        raise ValueError(f"{params.fingers} fingers are not whole two-finger devices")
    pairs = params.fingers // 2
    return [
        Row("lower", "lower", ("lower",) * pairs, params.rail),
        Row("upper", "upper", ("upper",) * pairs, "mid"),
    ]


def cascode_label_nets(kind, label):
    return {"lower": ("mid", "gate"), "upper": ("out", "cascode_gate")}[kind]


def pair_size(params, kind):
    """The tail has the pair's finger, so both rows share one pitch."""
    return params.finger_w, params.l


def cascode_size(params, kind):
    return {"lower": (params.lower_w, params.lower_l), "upper": (params.upper_w, params.upper_l)}[kind]
