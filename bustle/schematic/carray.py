import hdl21 as h
from hdl21.prefix import µ

from bustle.params import CapacitorArray


def capacitor_array(params: CapacitorArray) -> h.Module:
    module = h.Module(name=params.name)
    tops = {
        "a": module.add(h.Inout(name="top_a", desc="top plates of the a columns")),
        "b": module.add(h.Inout(name="top_b", desc="top plates of the b columns")),
    }
    bottom = module.add(h.Inout(name="bottom", desc="bottom plates of every unit, and both plates of the dummies"))
    unit = h.PhysicalCapacitor(model="cap_cmim", w=params.unit * µ, l=params.unit * µ)

    # active units, top plate first
    for column, group in enumerate(params.pattern):
        for row in range(params.rows):
            module.add(unit(p=tops[group], n=bottom), name=f"{group}_c{column}_r{row}")

    # dummy rings
    ring = params.dummies
    for column in range(-ring, len(params.pattern) + ring):
        for row in range(-ring, params.rows + ring):
            if 0 <= column < len(params.pattern) and 0 <= row < params.rows:
                continue
            module.add(unit(p=bottom, n=bottom), name=f"dummy_c{column + ring}_r{row + ring}")
    return module
