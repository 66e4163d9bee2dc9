import hdl21 as h

from bustle.params import GuardRing
from bustle.schematic.trimmirror import device


def guard_ring(params: GuardRing) -> h.Module:
    polarity = "n" if params.ring == "p" else "p"
    dummy = device(polarity, params.dummy_w, params.dummy_l, 1)

    module = h.Module(name=params.name)
    rail_name = "vss" if params.ring == "p" else "vdd"
    rail = module.add(h.Inout(name=rail_name, desc="ring and dummy rail"))

    # dummy row
    for index in range(params.dummies):
        module.add(dummy(d=rail, g=rail, s=rail, b=rail), name=f"dummy{index}")
    return module
