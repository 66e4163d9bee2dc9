"""Pieces shared by the LNA forms, each a function of a frozen parameter class that returns an Hdl21 module
whose name is made from its parameters, so two forms can place the same part and two different parts never
share a name."""

import math

import hdl21 as h
from hdl21.prefix import µ

from bustle.params import snap
from bustle.params.lna import Bias, Output, Replica
from bustle.schematic.devices import mos
from bustle.schematic.trimmirror import trim_mirror

# kit sheet resistances and end resistances (ohm, ohm um) of the typical corner
SHEET = {"rppd": 260.0, "rhigh": 1360.0}
END = {"rppd": 35.0, "rhigh": 80.0}
WIDTH_GROWTH = {"rppd": 0.006, "rhigh": -0.04}
CMIM_DENSITY = 1.5e-15  # F/um2
CMIM_SIDE_MAX = 70.0


def resistor_length(model, resistance, width):
    """Drawn length (um) of a kit poly resistor of the given value (ohm) and width (um) at typical."""
    body = resistance - 2 * END[model] / width
    if body <= 0:
        raise ValueError(f"{resistance} ohm of {model} at {width} um width is below its end resistance")
    return snap(body * (width + WIDTH_GROWTH[model]) / SHEET[model])


def resistor(model, resistance, width):
    return h.ThreeTerminalResistor(model=model, w=width * µ, l=resistor_length(model, resistance, width) * µ)


def add_capacitor(module, capacitance, top, bottom, name):
    """cmim units of at most CMIM_SIDE_MAX a side in parallel, top plate on top."""
    area = capacitance / CMIM_DENSITY
    units = max(1, math.ceil(area / CMIM_SIDE_MAX ** 2))
    side = snap(math.sqrt(area / units))
    unit = h.PhysicalCapacitor(model="cap_cmim", w=side * µ, l=side * µ)
    for index in range(units):
        module.add(unit(p=top, n=bottom), name=f"{name}{index}" if units > 1 else name)


def add_fingers(module, polarity, width, length, finger_w, d, g, s, b, name):
    """One multi-finger device of total width width (um), fingers of about finger_w."""
    fingers = max(1, round(width / finger_w))
    module.add(mos(polarity, width / fingers, length, fingers)(d=d, g=g, s=s, b=b), name=name)


def bias_distribution(params: Bias) -> h.Module:
    """50 uA flows into ``iref`` from outside. Each sink port draws ``units`` times 50 uA from a node at least 0.25
    V above vss, and each source port delivers ``units`` times 50 uA into a node at most 0.85 V above vss at
    1.14 V. The sink and source gate lines are filtered (about 1 MHz) behind their diodes.
    """
    module = h.Module(name=params.name)
    iref = module.add(h.Inout(name="iref", desc="50 uA reference in, NMOS diode"))
    sinks = [module.add(h.Inout(name=name, desc=f"{units} x 50 uA sunk")) for name, units in params.sinks]
    sources = [module.add(h.Inout(name=name, desc=f"{units} x 50 uA sourced")) for name, units in params.sources]
    vdd = module.add(h.Inout(name="vdd", desc="supply"))
    vss = module.add(h.Inout(name="vss", desc="ground"))
    n_gate = module.add(h.Signal(name="n_gate"))
    p_diode = module.add(h.Signal(name="p_diode"))
    p_gate = module.add(h.Signal(name="p_gate"))
    filter_resistor = resistor("rhigh", params.filter_resistance, params.filter_resistor_w)

    # reference diode and its filter
    add_fingers(module, "n", params.n_w, params.n_l, params.finger_w, iref, iref, vss, vss, "n_diode")
    module.add(filter_resistor(p=iref, n=n_gate, b=vss), name="n_filter")
    add_capacitor(module, params.filter_capacitance, n_gate, vss, "n_filter_cap")

    # sink mirrors
    for (name, units), port in zip(params.sinks, sinks):
        add_fingers(module, "n", params.n_w * units, params.n_l, params.finger_w, port, n_gate, vss, vss,
                    f"sink_{name}")

    # pmos diode fed by one unit, and the source mirrors
    if params.sources:
        add_fingers(module, "n", params.n_w, params.n_l, params.finger_w, p_diode, n_gate, vss, vss, "p_feed")
        add_fingers(module, "p", params.p_w, params.p_l, params.finger_w, p_diode, p_diode, vdd, vdd, "p_diode")
        module.add(filter_resistor(p=p_diode, n=p_gate, b=vss), name="p_filter")
        add_capacitor(module, params.filter_capacitance, p_gate, vdd, "p_filter_cap")
        for (name, units), port in zip(params.sources, sources):
            add_fingers(module, "p", params.p_w * units, params.p_l, params.finger_w, port, p_gate, vdd, vdd,
                        f"source_{name}")
    return module


def gate_replica(params: Replica) -> h.Module:
    """``feed`` takes 50 uA from a source port of the bias. ``gate`` is M1's gate, held at the replica's gate
    voltage through a filter whose capacitor is also M1's RF ground. The replica is ``device_w / ratio`` wide
    with a source resistor ``ratio`` times RS, so M1 carries ``ratio`` times the feed current wherever RS and M1
    land over corners. ``device_w``, ``device_l`` and ``source_resistance`` must be those of the form's M1 and
    RS.
    """
    module = h.Module(name=params.name)
    feed = module.add(h.Inout(name="feed", desc="50 uA in, replica drain and gate"))
    gate = module.add(h.Inout(name="gate", desc="filtered gate voltage for M1"))
    vss = module.add(h.Inout(name="vss", desc="ground"))
    source = module.add(h.Signal(name="source"))

    # replica of M1 and RS
    add_fingers(module, "n", params.device_w / params.ratio, params.device_l, params.finger_w, feed, feed, source,
                vss, "device")
    module.add(resistor("rppd", params.source_resistance * params.ratio, params.source_resistor_w)(
        p=source, n=vss, b=vss), name="source_resistor")

    # gate filter, whose capacitor is also M1's RF ground
    module.add(resistor("rhigh", params.filter_resistance, params.filter_resistor_w)(p=feed, n=gate, b=vss),
               name="filter")
    add_capacitor(module, params.gate_capacitance, gate, vss, "gate_cap")
    return module


def add_trimmed_source(module, params, reference, trims, out, diode, rfout, vdd, vss, gate_filter=True):
    """The output stage's current source: the reference diode and its scaled mirror, the trim mirror with its gate
    filter, and the PMOS source diode that the mirror's ``out`` pulls on, copied into ``rfout``. ``out`` and
    ``diode`` are one net in the stage; a testbench may part them. Without ``gate_filter`` the mirror's gate line is
    tied to its diode and the filter capacitor stays.
    """
    nets = {name: module.add(h.Signal(name=name)) for name in ["reference_gate", "trim_reference", "source_gate"]}
    trim_gate = module.add(h.Signal(name="trim_gate")) if gate_filter else nets["trim_reference"]
    filter_resistor = resistor("rhigh", params.filter_resistance, params.filter_resistor_w)

    # reference scaled down for the trim mirror
    scaled_w = params.reference_w / params.source_ratio
    add_fingers(module, "p", params.reference_w, params.reference_l, params.finger_w, reference, reference, vdd, vdd,
                "reference_diode")
    module.add(filter_resistor(p=reference, n=nets["reference_gate"], b=vss), name="reference_filter")
    add_capacitor(module, params.filter_capacitance, nets["reference_gate"], vdd, "reference_filter_cap")
    add_fingers(module, "p", scaled_w, params.reference_l, scaled_w, nets["trim_reference"], nets["reference_gate"],
                vdd, vdd, "reference_mirror")

    # trim mirror, the one owner of the stage's current, with its gate filter
    mirror = trim_mirror(params.mirror)
    module.add(mirror(iref=nets["trim_reference"], gate=trim_gate, out=out,
                      **dict(zip(params.mirror.trim_ports, trims)), vdd=vdd, vss=vss), name="trim")
    if gate_filter:
        module.add(filter_resistor(p=nets["trim_reference"], n=trim_gate, b=vss), name="trim_filter")
    add_capacitor(module, params.filter_capacitance, trim_gate, vss, "trim_filter_cap")

    # pmos source, a scaled copy of the diode the trim mirror pulls on; its filter capacitor is its RF ground
    if params.source_degeneration:
        diode_top = module.add(h.Signal(name="source_diode_top"))
        source_top = module.add(h.Signal(name="source_top"))
        ratio = params.source_ratio
        module.add(resistor("rppd", params.source_degeneration * ratio, params.degeneration_resistor_w / ratio)(
            p=vdd, n=diode_top, b=vss), name="source_diode_degeneration")
        module.add(resistor("rppd", params.source_degeneration, params.degeneration_resistor_w)(
            p=vdd, n=source_top, b=vss), name="source_degeneration")
    else:
        diode_top = source_top = vdd
    add_fingers(module, "p", params.source_w / params.source_ratio, params.source_l, params.finger_w, diode, diode,
                diode_top, vdd, "source_diode")
    module.add(filter_resistor(p=diode, n=nets["source_gate"], b=vss), name="source_filter")
    add_capacitor(module, 2 * params.filter_capacitance, nets["source_gate"], vdd, "source_filter_cap")
    add_fingers(module, "p", params.source_w, params.source_l, params.finger_w, rfout, nets["source_gate"], source_top,
                vdd, "source")


def output_stage(params: Output) -> h.Module:
    """``x`` is AC-coupled into the NMOS output device, so the form sets X's DC freely. The gate loads X with about
    1.5 fF per um of ``device_w`` (gate and Miller, 60 um gives 90 fF). ``reference`` is a PMOS diode from which
    a sink port of the bias draws 50 uA. ``trim0`` to ``trim2`` are active high at 0 V or VDD and go straight to
    the NMOS trim mirror. A PMOS source puts 1.6 to 3.0 mA into ``rfout`` and the NMOS device sinks exactly
    that, so ``rfout`` sits at the device's VGS (0.63 to 0.77 V over the codes and corners at 50 um). The stage
    draws 1/8 of the output current again in its source diode. The source is 0.2 um long so that its copy holds
    within about 10 % when its VDS falls to 0.35 V at 1.14 V. ``source_degeneration`` (ohm) cuts the source's
    noise (its share of F falls from 0.42 to 0.30 at ss_hot with 15 ohm) but takes the trim mirror's headroom,
    which is only 0.07 V at ss, -40 C and 1.14 V without it, so it is off by default. The trim mirror does not
    drive ``rfout`` itself. The PMOS cell's output cascodes put about 1.4 pF on ``rfout``, a pole near 2.5 GHz
    against the 50 ohm port, so the mirror sets the current of a PMOS diode that the source device copies eight
    times through an RC filter. The mirror is fed 6.25 uA for that ratio, and at that current its reference
    cascode runs about 70 mV into triode (the cell was sized for 50 uA). The amplifier that holds the reference
    node keeps working, so the steps stay monotonic.
    """
    module = h.Module(name=params.name)
    x = module.add(h.Input(name="x", desc="signal node, AC-coupled"))
    rfout = module.add(h.Inout(name="rfout", desc="output current, DC at the device's VGS"))
    reference = module.add(h.Inout(name="reference", desc="pmos diode, 50 uA drawn out"))
    trims = [module.add(h.Input(name=f"trim{bit}", desc=f"trim bit {bit}, active high")) for bit in range(3)]
    vdd = module.add(h.Inout(name="vdd", desc="supply"))
    vss = module.add(h.Inout(name="vss", desc="ground"))
    nets = {name: module.add(h.Signal(name=name)) for name in ["source_diode", "gate"]}
    add_trimmed_source(module, params, reference, trims, nets["source_diode"], nets["source_diode"], rfout, vdd, vss)

    # output device, a diode at DC through the feedback resistor and a current source at RF
    add_fingers(module, "n", params.device_w, params.device_l, params.finger_w, rfout, nets["gate"], vss, vss,
                "device")
    add_capacitor(module, params.coupling_capacitance, x, nets["gate"], "coupling")
    module.add(resistor("rppd", params.feedback_resistance, params.feedback_resistor_w)(
        p=rfout, n=nets["gate"], b=vss), name="feedback")
    return module


def replica_of(params):
    """The gate replica of a form's M1 and RS, from the form's own fields."""
    return Replica(device_w=params.m1_w, device_l=params.m1_l, source_resistance=params.source_resistance,
                   ratio=params.replica_ratio, filter_resistance=params.gate_filter_resistance,
                   gate_capacitance=params.gate_capacitance)


def add_ports(module, rfin, rfout):
    """The LNA's ports in their order, with the words given for rfin and rfout; the nets by name."""
    nets = {"rfin": module.add(h.Inout(name="rfin", desc=rfin)),
            "rfout": module.add(h.Inout(name="rfout", desc=rfout)),
            "iref": module.add(h.Inout(name="iref", desc="50 uA reference in"))}
    for bit in range(3):
        nets[f"trim{bit}"] = module.add(h.Input(name=f"trim{bit}", desc=f"trim bit {bit}, active high"))
    nets["vdd"] = module.add(h.Inout(name="vdd", desc="supply"))
    nets["vss"] = module.add(h.Inout(name="vss", desc="ground"))
    return nets


def add_input_stage(module, params, ports, x, gate):
    """M1 from rfin to X with its gate on gate, RS from rfin to ground, and the load resistor from vdd to X."""
    rfin, vdd, vss = ports["rfin"], ports["vdd"], ports["vss"]
    add_fingers(module, "n", params.m1_w, params.m1_l, params.m1_finger_w, x, gate, rfin, vss, "m1")
    module.add(resistor("rppd", params.source_resistance, params.source_resistor_w)(p=rfin, n=vss, b=vss),
               name="source_resistor")
    module.add(resistor("rppd", params.load_resistance, params.load_resistor_w)(p=vdd, n=x, b=vss), name="load")


def add_output_stage(module, params, ports, x, reference):
    """The shared output stage from X to rfout, its trim mirror fed from reference."""
    stage = output_stage(params)
    module.add(stage(x=x, rfout=ports["rfout"], reference=reference,
                     **{f"trim{bit}": ports[f"trim{bit}"] for bit in range(3)}, vdd=ports["vdd"], vss=ports["vss"]),
               name="output")
