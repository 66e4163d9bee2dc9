import hdl21 as h

from bustle.lna.parts import (add_capacitor, add_fingers, add_input_stage, add_output_stage, add_ports,
                              bias_distribution, gate_replica, replica_of, resistor)
from bustle.params.lna import CancellingParams


# the study's attempt 3; the top cell's own parameter set is bustle.params.lna.LNA
PARAMS = CancellingParams()


def generator(params: CancellingParams = PARAMS) -> h.Module:
    module = h.Module(name=params.name)
    ports = add_ports(module, "RF input, M1's source and the CS gates' drive, DC about 0.25 V",
                      "RF current output, DC at the NMOS devices' VGS")
    rfin, rfout, iref, vdd, vss = (ports[name] for name in ("rfin", "rfout", "iref", "vdd", "vss"))
    x = module.add(h.Signal(name="x"))
    m1_gate = module.add(h.Signal(name="m1_gate"))
    replica_feed = module.add(h.Signal(name="replica_feed"))
    trim_reference = module.add(h.Signal(name="trim_reference"))
    cs_reference = module.add(h.Signal(name="cs_reference"))
    cs_n_gate = module.add(h.Signal(name="cs_n_gate"))
    cs_p_gate = module.add(h.Signal(name="cs_p_gate"))

    # bias
    bias = bias_distribution(params.bias)
    module.add(bias(iref=iref, trim_reference=trim_reference, cs_reference=cs_reference, replica=replica_feed,
                    vdd=vdd, vss=vss), name="bias")
    replica = gate_replica(replica_of(params))
    module.add(replica(feed=replica_feed, gate=m1_gate, vss=vss), name="replica")

    # common-gate input and its load
    add_input_stage(module, params, ports, x, m1_gate)

    # output stage, CG path from X
    add_output_stage(module, params.output, ports, x, trim_reference)

    # cs nmos, biased like the output device so the trim current splits by width
    add_fingers(module, "n", params.cs_n_w, params.cs_l, params.cs_finger_w, rfout, cs_n_gate, vss, vss, "cs_n")
    add_capacitor(module, params.cs_coupling_capacitance, rfin, cs_n_gate, "cs_n_coupling")
    module.add(resistor("rppd", params.cs_feedback_resistance, params.resistor_w)(p=rfout, n=cs_n_gate, b=vss),
               name="cs_n_feedback")

    # cs pmos mirrored from its diode; the bias resistor and the coupling capacitor filter the diode's noise
    add_fingers(module, "p", params.cs_p_w / params.cs_p_ratio, params.cs_l, params.cs_finger_w, cs_reference,
                cs_reference, vdd, vdd, "cs_p_diode")
    add_fingers(module, "p", params.cs_p_w, params.cs_l, params.cs_finger_w, rfout, cs_p_gate, vdd, vdd, "cs_p")
    add_capacitor(module, params.cs_coupling_capacitance, rfin, cs_p_gate, "cs_p_coupling")
    module.add(resistor("rhigh", params.cs_bias_resistance, params.resistor_w)(p=cs_reference, n=cs_p_gate, b=vss),
               name="cs_p_bias")
    return module
