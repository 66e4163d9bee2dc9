import hdl21 as h

from bustle.params import CascodeStack
from bustle.params.placement import cascode_label_nets, cascode_rows, cascode_size
from bustle.schematic.devices import add_rows


def cascode_stack(params: CascodeStack) -> h.Module:
    module = h.Module(name=params.name)
    nets = {
        "gate": module.add(h.Input(name="gate", desc="gate of the lower device")),
        "cascode_gate": module.add(h.Input(name="cascode_gate", desc="gate of the cascode")),
        "mid": module.add(h.Inout(name="mid", desc="drain of the lower device, source of the cascode")),
        "out": module.add(h.Inout(name="out", desc="drain of the cascode")),
        params.rail: module.add(h.Inout(name=params.rail, desc="source, bulk and ring")),
    }

    # lower and cascode rows
    add_rows(module, params.polarity, cascode_rows(params), nets, lambda kind: cascode_size(params, kind),
             cascode_label_nets, nets[params.rail])
    return module
