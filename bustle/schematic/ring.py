import hdl21 as h

from bustle.params import GuardRing
from bustle.schematic.devices import mos


def guard_ring(params: GuardRing) -> h.Module:
    polarity = "n" if params.ring == "p" else "p"
    dummy = mos(polarity, params.dummy_w, params.dummy_l, 1)

    module = h.Module(name=params.name)
    rail = module.add(h.Inout(name=params.rail, desc="ring and dummy rail"))

    # dummy row
    for index in range(params.dummies):
        module.add(dummy(d=rail, g=rail, s=rail, b=rail), name=f"dummy{index}")
    return module
