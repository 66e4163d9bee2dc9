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


def mirror_row(params):
    pairs = {"ref": params.reference_fingers // 2, "fixed": params.fixed_units * params.unit_fingers // 2}
    for bit, units in enumerate(params.leg_units):
        pairs[f"leg{bit}"] = units * params.unit_fingers // 2
    return common_centroid(pairs)


def switch_row(params):
    pairs = {"fixed": params.fixed_units * params.switch_fingers // 2}
    for bit, units in enumerate(params.leg_units):
        pairs[f"leg{bit}"] = units * params.switch_fingers // 2
    return common_centroid(pairs)
