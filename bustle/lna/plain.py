from dataclasses import dataclass, field

import hdl21 as h

from bustle.lna.parts import (add_input_stage, add_output_stage, add_ports, bias_distribution,
                              gate_replica, replica_of)
from bustle.params.lna import Bias, Output


@dataclass(frozen=True)
class PlainParams:
    m1_w: float = 120.0
    m1_l: float = 0.13
    m1_finger_w: float = 2.5
    source_resistance: float = 200.0
    source_resistor_w: float = 10.0
    load_resistance: float = 520.0
    load_resistor_w: float = 10.0
    replica_ratio: int = 25
    gate_filter_resistance: float = 20e3
    gate_capacitance: float = 4e-12
    bias: Bias = field(default_factory=Bias)
    output: Output = field(default_factory=lambda: Output(device_w=50.0))


PARAMS = PlainParams()


def generator(params: PlainParams = PARAMS) -> h.Module:
    module = h.Module(name="lna_plain")
    ports = add_ports(module, "RF input, M1's source, DC about 0.25 V",
                      "RF current output, DC at the output device's VGS")
    rfin, rfout, iref, vdd, vss = (ports[name] for name in ("rfin", "rfout", "iref", "vdd", "vss"))
    x = module.add(h.Signal(name="x"))
    m1_gate = module.add(h.Signal(name="m1_gate"))
    replica_feed = module.add(h.Signal(name="replica_feed"))
    trim_reference = module.add(h.Signal(name="trim_reference"))

    # bias
    bias = bias_distribution(params.bias)
    module.add(bias(iref=iref, trim_reference=trim_reference, replica=replica_feed, vdd=vdd, vss=vss), name="bias")
    replica = gate_replica(replica_of(params))
    module.add(replica(feed=replica_feed, gate=m1_gate, vss=vss), name="replica")

    # input stage and its load
    add_input_stage(module, params, ports, x, m1_gate)

    # output stage
    add_output_stage(module, params.output, ports, x, trim_reference)
    return module
