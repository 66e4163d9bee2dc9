import hdl21 as h

from bustle.params import DiffPair
from bustle.params.placement import pair_label_nets, pair_rows, pair_size
from bustle.schematic.devices import add_rows


def diff_pair(params: DiffPair) -> h.Module:
    module = h.Module(name=params.name)
    nets = {
        "inp": module.add(h.Input(name="inp", desc="gate of the device whose drain is drain_p")),
        "inn": module.add(h.Input(name="inn", desc="gate of the device whose drain is drain_n")),
        "drain_p": module.add(h.Inout(name="drain_p", desc="drain of the inp device")),
        "drain_n": module.add(h.Inout(name="drain_n", desc="drain of the inn device")),
        "bias": module.add(h.Input(name="bias", desc="tail gate, from a mirror diode outside")),
        params.rail: module.add(h.Inout(name=params.rail, desc="tail source, bulk and ring")),
        "tail": module.add(h.Signal(name="tail")),
    }

    # tail and pair rows
    add_rows(module, params.polarity, pair_rows(params), nets, lambda kind: pair_size(params, kind),
             pair_label_nets, nets[params.rail])
    return module
