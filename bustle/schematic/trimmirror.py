import hdl21 as h
from hdl21.prefix import µ

from bustle.params import TrimMirror


def device(polarity, width, length, fingers):
    kind = h.Nmos if polarity == "n" else h.Pmos
    return kind(w=width * µ, l=length * µ, nf=fingers, family=h.MosFamily.CORE)


def trim_mirror(params: TrimMirror) -> h.Module:
    unit = device(params.polarity, params.finger_w * params.unit_fingers, params.l, params.unit_fingers)
    reference = device(params.polarity, params.finger_w * params.reference_fingers, params.l,
                       params.reference_fingers)
    switch = device(params.polarity, params.switch_w * params.switch_fingers, params.switch_l,
                    params.switch_fingers)
    row_dummy = device(params.polarity, params.finger_w, params.l, 1)
    switch_dummy = device(params.polarity, params.switch_w, params.switch_l, 1)

    module = h.Module(name=params.name)
    iref = module.add(h.Inout(name="iref", desc="reference current, into the diode"))
    out = module.add(h.Inout(name="out", desc="trimmed output current"))
    trims = [module.add(h.Input(name=name, desc=f"trim bit {bit}"))
             for bit, name in enumerate(params.trim_ports)]
    vdd = module.add(h.Inout(name="vdd", desc="supply"))
    vss = module.add(h.Inout(name="vss", desc="ground"))
    rail = vss if params.polarity == "n" else vdd
    on_level = vdd if params.polarity == "n" else vss

    # reference diode
    module.add(reference(d=iref, g=iref, s=rail, b=rail), name="ref")

    # fixed units, always-on switches that match the legs' drop
    fixed = module.add(h.Signal(name="fixed"))
    for index in range(params.fixed_units):
        module.add(unit(d=fixed, g=iref, s=rail, b=rail), name=f"fixed{index}")
        module.add(switch(d=out, g=on_level, s=fixed, b=rail), name=f"swfixed{index}")

    # binary legs
    for bit, units in enumerate(params.leg_units):
        leg = module.add(h.Signal(name=f"leg{bit}"))
        for index in range(units):
            module.add(unit(d=leg, g=iref, s=rail, b=rail), name=f"leg{bit}_{index}")
            module.add(switch(d=out, g=trims[bit], s=leg, b=rail), name=f"swleg{bit}_{index}")

    # row-end dummies
    for side in ("left", "right"):
        module.add(row_dummy(d=rail, g=rail, s=rail, b=rail), name=f"dummy_{side}")
        module.add(switch_dummy(d=out, g=rail, s=rail, b=rail), name=f"swdummy_{side}")

    return module
