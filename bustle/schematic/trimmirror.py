import hdl21 as h

from bustle.params import TrimMirror
from bustle.params.placement import loads, pair_nets, rows, size
from bustle.schematic.devices import add_rows, rhigh

INNER = ["ar", "cr", "gr", "go", "a", "fixed"]


def trim_mirror(params: TrimMirror) -> h.Module:
    module = h.Module(name=params.name)
    nets = {
        "iref": module.add(h.Inout(name="iref", desc="reference current and diode")),
        "gate": module.add(h.Inout(name="gate", desc="unit gates, filtered from the diode outside")),
        "out": module.add(h.Inout(name="out", desc="trimmed output current")),
    }
    for bit, name in enumerate(params.trim_ports):
        nets[name] = module.add(h.Input(name=name, desc=f"trim bit {bit}"))
    nets["vdd"] = module.add(h.Inout(name="vdd", desc="supply"))
    nets["vss"] = module.add(h.Inout(name="vss", desc="ground"))
    for name in INNER + [f"leg{bit}" for bit in range(params.bits)]:
        nets[name] = module.add(h.Signal(name=name))
    rail = nets[params.rail]

    # device rows, two fingers a pair and a shorted or off dummy at each end
    add_rows(module, params.polarity, rows(params), nets, lambda kind: size(params, kind),
             lambda kind, label: pair_nets(params, kind, label), rail)

    # amplifier loads
    load = rhigh(params.load_w, params.load_l)
    for name, near, far in loads(params):
        module.add(load(p=nets[near], n=nets[far], b=nets[params.load_bulk]), name=name)
    return module
