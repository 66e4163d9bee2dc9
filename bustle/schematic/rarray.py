import hdl21 as h

from bustle.params import ResistorArray
from bustle.schematic.devices import rppd


def resistor_array(params: ResistorArray) -> h.Module:
    module = h.Module(name=params.name)
    unit = rppd(params.w, params.l)
    if params.connection == "series":
        taps = [module.add(h.Inout(name=name, desc=f"ladder tap {index}")) for index, name in enumerate(params.taps)]
    else:
        a = module.add(h.Inout(name="a", desc="top ends of the units"))
        b = module.add(h.Inout(name="b", desc="bottom ends of the units"))
    vss = module.add(h.Inout(name="vss", desc="substrate and dummies"))

    # units
    for index in range(params.units):
        if params.connection == "series":
            ends = (taps[index], taps[index + 1])
        else:
            ends = (a, b)
        module.add(unit(p=ends[0], n=ends[1], b=vss), name=f"unit{index}")

    # end dummies, shorted to vss
    for side in ("left", "right"):
        for index in range(params.dummies):
            module.add(unit(p=vss, n=vss, b=vss), name=f"dummy_{side}{index}")
    return module
