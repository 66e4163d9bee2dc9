from dataclasses import dataclass, field

import hdl21 as h

from bustle.lna.parts import (add_capacitor, add_fingers, add_input_stage, add_output_stage, add_ports,
                              bias_distribution, gate_replica, replica_of, resistor)
from bustle.params.lna import Bias, Output, digest


@dataclass(frozen=True)
class BoosterBias:
    """NMOS diode fed from the bias, filtered, and a high-value feed to the booster's AC-coupled gate."""
    device_w: float = 100.0
    device_l: float = 0.13
    ratio: int = 24
    finger_w: float = 2.5
    filter_resistance: float = 100e3
    filter_capacitance: float = 2e-12
    feed_resistance: float = 20e3
    resistor_w: float = 0.5

    @property
    def name(self):
        return f"lna_booster_bias_{digest(self)}"


def booster_bias(params: BoosterBias) -> h.Module:
    module = h.Module(name=params.name)
    feed = module.add(h.Inout(name="feed", desc="50 uA in, diode drain and gate"))
    gate = module.add(h.Inout(name="gate", desc="booster NMOS gate, DC only"))
    vss = module.add(h.Inout(name="vss", desc="ground"))
    filtered = module.add(h.Signal(name="filtered"))
    filter_resistor = resistor("rhigh", params.filter_resistance, params.resistor_w)

    # diode at the booster's current density
    add_fingers(module, "n", params.device_w / params.ratio, params.device_l, params.finger_w, feed, feed, vss, vss,
                "diode")

    # filter, then a feed that leaves the gate free at RF
    module.add(filter_resistor(p=feed, n=filtered, b=vss), name="filter")
    add_capacitor(module, params.filter_capacitance, filtered, vss, "filter_cap")
    module.add(resistor("rhigh", params.feed_resistance, params.resistor_w)(p=filtered, n=gate, b=vss), name="feed")
    return module


@dataclass(frozen=True)
class BoostedParams:
    m1_w: float = 30.0
    m1_l: float = 0.13
    m1_finger_w: float = 2.5
    source_resistance: float = 750.0
    source_resistor_w: float = 4.0
    load_resistance: float = 700.0
    load_resistor_w: float = 4.0
    replica_ratio: int = 8
    gate_filter_resistance: float = 20e3
    gate_capacitance: float = 20e-12
    gate_resistance: float = 200.0
    gate_resistor_w: float = 4.0
    coupling_capacitance: float = 20e-12
    booster_n_w: float = 140.0
    booster_p_w: float = 170.0
    booster_l: float = 0.13
    booster_finger_w: float = 2.5
    booster_ratio: int = 24
    booster_input_capacitance: float = 2.4e-12
    booster_feedback_resistance: float = 20e3
    booster_feedback_resistor_w: float = 0.5
    bias: Bias = field(default_factory=lambda: Bias(sinks=(("trim_reference", 1),),
                                                    sources=(("replica", 1), ("booster", 1))))
    output_w: float = 45.0
    output_coupling_capacitance: float = 0.052e-12

    @property
    def output(self):
        return Output(device_w=self.output_w, coupling_capacitance=self.output_coupling_capacitance)

    @property
    def booster_bias(self):
        return BoosterBias(device_w=self.booster_n_w, device_l=self.booster_l, ratio=self.booster_ratio,
                           finger_w=self.booster_finger_w)


PARAMS = BoostedParams()


def generator(params: BoostedParams = PARAMS) -> h.Module:
    module = h.Module(name="lna_boosted")
    ports = add_ports(module, "RF input, M1's source, DC about 0.3 V",
                      "RF current output, DC about 0.6 V")
    rfin, rfout, iref, vdd, vss = (ports[name] for name in ("rfin", "rfout", "iref", "vdd", "vss"))
    x = module.add(h.Signal(name="x"))
    m1_gate = module.add(h.Signal(name="m1_gate"))
    gate_bias = module.add(h.Signal(name="gate_bias"))
    booster_out = module.add(h.Signal(name="booster_out"))
    booster_n_gate = module.add(h.Signal(name="booster_n_gate"))
    booster_p_gate = module.add(h.Signal(name="booster_p_gate"))
    replica_feed = module.add(h.Signal(name="replica_feed"))
    booster_feed = module.add(h.Signal(name="booster_feed"))
    trim_reference = module.add(h.Signal(name="trim_reference"))

    # bias
    bias = bias_distribution(params.bias)
    module.add(bias(iref=iref, trim_reference=trim_reference, replica=replica_feed, booster=booster_feed, vdd=vdd,
                    vss=vss), name="bias")
    replica = gate_replica(replica_of(params))
    module.add(replica(feed=replica_feed, gate=gate_bias, vss=vss), name="replica")
    feed = booster_bias(params.booster_bias)
    module.add(feed(feed=booster_feed, gate=booster_n_gate, vss=vss), name="booster_bias")

    # input stage and its load
    add_input_stage(module, params, ports, x, m1_gate)

    # booster, a complementary common source from rfin onto M1's gate
    add_capacitor(module, params.booster_input_capacitance, rfin, booster_n_gate, "booster_n_coupling")
    add_capacitor(module, params.booster_input_capacitance, rfin, booster_p_gate, "booster_p_coupling")
    add_fingers(module, "n", params.booster_n_w, params.booster_l, params.booster_finger_w, booster_out,
                booster_n_gate, vss, vss, "booster_n")
    add_fingers(module, "p", params.booster_p_w, params.booster_l, params.booster_finger_w, booster_out,
                booster_p_gate, vdd, vdd, "booster_p")

    # the pmos is a diode at DC, so the nmos mirror alone sets the booster's current
    module.add(resistor("rhigh", params.booster_feedback_resistance, params.booster_feedback_resistor_w)(
        p=booster_out, n=booster_p_gate, b=vss), name="booster_feedback")

    # M1's gate, driven through the coupling capacitor and loaded by the gate resistor to the replica's
    # voltage. The gate resistor sets the boost, and with 20 pF on both sides its series RC sits near 80 MHz,
    # which keeps the boost within about 1 dB of flat from 0.2 to 2 GHz.
    add_capacitor(module, params.coupling_capacitance, booster_out, m1_gate, "gate_coupling")
    module.add(resistor("rppd", params.gate_resistance, params.gate_resistor_w)(p=gate_bias, n=m1_gate, b=vss),
               name="gate_resistor")

    # output stage. Its coupling capacitor is a few tens of fF, so it divides X's swing against the output
    # gate and hides most of that gate from X; this lets X carry a larger, quieter load resistor.
    add_output_stage(module, params.output, ports, x, trim_reference)
    return module
