from dataclasses import dataclass, field

import hdl21 as h

from bustle.lna.parts import (Bias, Output, add_capacitor, add_fingers, add_input_stage, add_output_stage, add_ports,
                              bias_distribution, gate_replica, replica_of, resistor)


@dataclass(frozen=True)
class CancellingParams:
    """Common gate M1 into X and the output stage, plus a complementary common-source pair from rfin.

    M1's channel noise reaches rfin and X with opposite signs, so it cancels at rfout when the CS pair's
    transconductance equals the CG path's current gain times 1/Rs + 1/RS. Within the supply the pair reaches
    about a quarter of that, so M1's share of F is cut rather than removed. The CS NMOS sits at the VGS that
    rfout gives the output device, so the current into rfout splits between them by width and the code
    scales both. The CS PMOS keeps a fixed current from its own diode, and that current is also what the two
    NMOS devices carry above the trimmed source's, so the pair's current is used twice.

    The trim mirror is fed 0.6 of the 50 uA unit (about 1.1 to 2.1 mA into rfout over the codes) to leave room
    under 6 mA for the CS PMOS. That deepens the mirror's reference cascode into triode by about 30 mV
    against the shared stage's default, which the steps tolerate. The CS pair is run at a high current
    density because its gate and Miller capacitance load rfin and set S11 near 2 GHz.
    """
    m1_w: float = 100.0
    m1_l: float = 0.13
    m1_finger_w: float = 2.5
    source_resistance: float = 185.0
    source_resistor_w: float = 10.0
    load_resistance: float = 480.0
    load_resistor_w: float = 10.0
    replica_ratio: int = 26
    gate_filter_resistance: float = 20e3
    gate_capacitance: float = 4e-12
    cs_n_w: float = 110.0
    cs_p_w: float = 95.0
    cs_l: float = 0.13
    cs_finger_w: float = 2.5
    cs_p_ratio: int = 28
    cs_coupling_capacitance: float = 4e-12
    cs_feedback_resistance: float = 20e3
    cs_bias_resistance: float = 100e3
    resistor_w: float = 0.5
    bias: Bias = field(default_factory=lambda: Bias(sinks=(("trim_reference", 0.6), ("cs_reference", 1))))
    output: Output = field(default_factory=lambda: Output(device_w=60.0, coupling_capacitance=4e-12,
                                                                 source_w=360.0))


PARAMS = CancellingParams()


def generator(params: CancellingParams = PARAMS) -> h.Module:
    module = h.Module(name="lna_cancelling")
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
