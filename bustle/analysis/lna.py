"""Hand analysis of the LNA's forms in SI units (S, ohm, F, Hz, K, V, A), from plain numbers or the kit's tables.

Thesis references are to *Programmable and Tunable Circuits for Flexible RF Front Ends*.
"""

import cmath
import math
from collections.abc import Mapping

import numpy

from bustle.analysis.corners import CASES, CORNERS

BOLTZMANN = 1.380649e-23
T0 = 290.0
Z0 = 50.0


TABLE_KEYS = ("id_ua_um", "gm_id_per_v", "gm_us_um", "gmb_us_um", "gds_us_um", "vdsat_v", "cgg_ff_um",
              "cdd_ff_um", "cgd_ff_um", "ft_ghz", "gamma")
POSITIVE_KEYS = ("id_ua_um", "gm_id_per_v", "gm_us_um", "ft_ghz", "gamma")
NODES = ("rfin", "m1", "x", "out")
GATE_KEYS = {"name", "cgg", "cgd", "gain", "mim", "bottom", "bottom_at_x"}


class AnalysisError(ValueError):
    pass


def _number(name, value, low=0.0, strict=False, allow_inf=False):
    """value as a float, or AnalysisError if it is not a real number at or above low (above it when strict)."""
    if isinstance(value, bool) or not isinstance(value, (int, float, numpy.integer, numpy.floating)):
        raise AnalysisError(f"{name} is {value!r}, not a number")
    value = float(value)
    if math.isnan(value) or (math.isinf(value) and not (allow_inf and value > 0)):
        raise AnalysisError(f"{name} is {value}")
    if value < low or (strict and value == low):
        raise AnalysisError(f"{name} is {value:g}, must be {'above' if strict else 'at least'} {low:g}")
    return value


def _impedance(name, value):
    """A passive impedance (ohm), real or complex: finite with a real part of at least zero."""
    if isinstance(value, bool) or not isinstance(value, (int, float, complex, numpy.number)):
        raise AnalysisError(f"{name} is {value!r}, not a number")
    value = complex(value)
    if not cmath.isfinite(value):
        raise AnalysisError(f"{name} is {value}")
    if value.real < 0:
        raise AnalysisError(f"{name} has a negative real part ({value.real:g} ohm)")
    return value


def kelvin(celsius):
    return _number("temperature", celsius, low=-273.15, strict=True) + 273.15


def corner_temperature(corner):
    """Device temperature of a corner in K."""
    known = {**CORNERS, **CASES}
    if corner not in known:
        raise AnalysisError(f"unknown corner {corner!r}")
    return kelvin(known[corner].temperature)


# kit tables

def table_values(entry, keys=TABLE_KEYS):
    """The named figures of one table entry (a mapping, such as devices.load(corner).at(...), or an object
    with attributes) as floats.

    A missing key, a value that is not a finite number, a negative value, or a zero where a device must
    conduct raises AnalysisError.
    """
    if entry is None:
        raise AnalysisError("no table entry")
    values = {}
    for key in keys:
        if isinstance(entry, Mapping):
            if key not in entry:
                raise AnalysisError(f"table entry lacks {key}")
            value = entry[key]
        elif hasattr(entry, key):
            value = getattr(entry, key)
        else:
            raise AnalysisError(f"table entry lacks {key}")
        values[key] = _number(f"table {key}", value, strict=key in POSITIVE_KEYS)
    return values


def device(entry, width_um):
    """SI small-signal figures of a device of width_um (um) from its table entry (per-um columns of devices.py).

    Returns current (A), gm, gmb, gds (S), cgg, cdd, cgd (F), ft (Hz), vdsat (V) and gamma. An entry whose gm
    disagrees with gm/Id times its current by more than 2 % is taken as garbled.
    """
    width = _number("width", width_um, strict=True)
    values = table_values(entry)
    product = values["gm_id_per_v"] * values["id_ua_um"]
    if abs(values["gm_us_um"] / product - 1) > 0.02:
        raise AnalysisError(f"table gm {values['gm_us_um']:g} uS/um disagrees with gm/Id times Id, {product:g}")
    micro, femto = 1e-6 * width, 1e-15 * width
    return {
        "current": values["id_ua_um"] * micro,
        "gm": values["gm_us_um"] * micro,
        "gmb": values["gmb_us_um"] * micro,
        "gds": values["gds_us_um"] * micro,
        "cgg": values["cgg_ff_um"] * femto,
        "cdd": values["cdd_ff_um"] * femto,
        "cgd": values["cgd_ff_um"] * femto,
        "ft": values["ft_ghz"] * 1e9,
        "vdsat": values["vdsat_v"],
        "gamma": values["gamma"],
    }


# input admittance and match

def cg_admittance(gm1, gmb1, gds1, z_x, boost=0.0):
    """Admittance (S) looking into the source of the common-gate device, drain loaded by z_x (ohm).

    With the channel current gm1 vgs + gmb1 vbs + gds1 vds, gate at AC ground (or driven by -boost times the
    source), drain at X carrying -i_d z_x, the source sees (gm1 (1 + boost) + gmb1 + gds1) / (1 + gds1 z_x).
    """
    gm1 = _number("gm1", gm1, strict=True)
    gmb1 = _number("gmb1", gmb1)
    gds1 = _number("gds1", gds1)
    boost = _number("boost", boost)
    z_x = _impedance("z_x", z_x)
    return (gm1 * (1 + boost) + gmb1 + gds1) / (1 + gds1 * z_x)


def input_capacitance(cgs1, csb1, pad=0.0, wiring=0.0, others=None):
    """Capacitance at rfin (F) term by term, with the sum as "total"."""
    terms = {"cgs1": _number("cgs1", cgs1), "csb1": _number("csb1", csb1), "pad": _number("pad", pad),
             "wiring": _number("wiring", wiring)}
    for name, value in (others or {}).items():
        terms[name] = _number(name, value)
    terms["total"] = sum(terms.values())
    return terms


def shunt_admittance(rs_dc=None, c_in=0.0, frequency=0.0):
    """What rfin holds besides the input device (S): the DC path resistor rs_dc (ohm, None for none) and c_in (F)."""
    conductance = 0.0 if rs_dc is None else 1 / _number("rs_dc", rs_dc, strict=True)
    omega = 2 * math.pi * _number("frequency", frequency)
    return conductance + 1j * omega * _number("c_in", c_in)


def input_admittance(gm1, gmb1, gds1, z_x, rs_dc=None, c_in=0.0, frequency=0.0, boost=0.0):
    """Input admittance (S) of the common-gate input, plain (boost 0) or gm-boosted by an inverting gain boost."""
    return cg_admittance(gm1, gmb1, gds1, z_x, boost) + shunt_admittance(rs_dc, c_in, frequency)


def complementary_admittance(gm_n, gm_p, g_shunt=0.0, c_in=0.0, frequency=0.0):
    """Input admittance (S) of the complementary common-gate pair sharing one current."""
    # thesis eq. 4.15, Zin = 1 / (gm1 + gm2)
    gm_n = _number("gm_n", gm_n, strict=True)
    gm_p = _number("gm_p", gm_p, strict=True)
    omega = 2 * math.pi * _number("frequency", frequency)
    return gm_n + gm_p + _number("g_shunt", g_shunt) + 1j * omega * _number("c_in", c_in)


def x_impedance(r_x, c_x, frequency):
    """Impedance at X (ohm) of r_x (ohm) in parallel with c_x (F)."""
    r_x = _number("r_x", r_x, strict=True, allow_inf=True)
    omega = 2 * math.pi * _number("frequency", frequency)
    admittance = (0.0 if math.isinf(r_x) else 1 / r_x) + 1j * omega * _number("c_x", c_x)
    if admittance == 0:
        raise AnalysisError("X is open: infinite r_x and no capacitance")
    return 1 / admittance


def reflection(y_in, z0=Z0):
    """Input reflection coefficient for the admittance y_in (S) against z0 (ohm)."""
    # thesis eq. 4.3 written with the admittance
    y_in = complex(y_in)
    if not cmath.isfinite(y_in) or y_in.real < 0:
        raise AnalysisError(f"input admittance {y_in} is not passive")
    z0 = _number("z0", z0, strict=True)
    return (1 - z0 * y_in) / (1 + z0 * y_in)


def s11_db(y_in, z0=Z0):
    magnitude = abs(reflection(y_in, z0))
    return -math.inf if magnitude == 0 else 20 * math.log10(magnitude)


def worst_s11(points, z0=Z0):
    """(frequency, S11 in dB) of the highest S11 over points of (frequency in Hz, y_in in S)."""
    points = list(points)
    if not points:
        raise AnalysisError("no frequency points")
    worst = None
    for frequency, y_in in points:
        frequency = _number("frequency", frequency)
        value = s11_db(y_in, z0)
        if worst is None or value > worst[1]:
            worst = (frequency, value)
    return worst


# noise

def thermal_noise(conductance, temperature):
    """Current noise density 4 k T g (A^2/Hz) of a noise conductance (S) at temperature (K)."""
    return 4 * BOLTZMANN * _number("temperature", temperature, strict=True) * _number("conductance", conductance)


def mirror_noise(gm_out, gamma, temperature, ratio, frequency=0.0, corner=None, r_filter=0.0, own=True):
    """Noise current density (A^2/Hz) of a mirror output of transconductance gm_out (S).

    The output device's own channel noise 4 k T gamma gm_out (left out when own is False, for a device whose
    channel noise is counted elsewhere, such as M1 under its replica bias), plus the reference diode's noise
    (gm_out / gm_ref = ratio) and the filter resistor r_filter (ohm), both through the gate's RC low-pass of
    corner (Hz, None for no filter).
    """
    gm_out = _number("gm_out", gm_out)
    gamma = _number("gamma", gamma, strict=True)
    ratio = _number("ratio", ratio)
    frequency = _number("frequency", frequency)
    r_filter = _number("r_filter", r_filter)
    if corner is None:
        filtered = 1.0
    else:
        filtered = 1 / (1 + (frequency / _number("corner", corner, strict=True)) ** 2)
    return thermal_noise(gm_out * (gamma * (int(own) + ratio * filtered) + r_filter * gm_out * filtered),
                         temperature)


def _injections(gm1, gmb1, gds1, z_x, rs_dc, c_in, frequency, rs, boost, cg_gain, cs_gain):
    """Transfer to the output of a unit current injected at each node, and of the source's Norton current.

    "rfin" is a current into rfin (as the source's), "m1" a current across M1's channel, "x" a current into X,
    "out" a current at the output. cg_gain is the output current per current into X, cs_gain the output
    current per volt at rfin; both are taken with the signs that make the two signal paths add.
    """
    y_m1 = cg_admittance(gm1, gmb1, gds1, z_x, boost)
    z_x = _impedance("z_x", z_x)
    conductance = gm1 * (1 + boost) + gmb1 + gds1
    g0 = 1 / _number("rs", rs, strict=True)
    shunt = shunt_admittance(rs_dc, c_in, frequency)
    total = g0 + shunt + y_m1
    share = y_m1 / conductance
    transfers = {
        "rfin": (cg_gain * y_m1 + cs_gain) / total,
        "m1": share * (cs_gain - cg_gain * (g0 + shunt)) / total,
        "x": share * (cg_gain * (g0 + shunt + conductance) + cs_gain * gds1 * z_x) / total,
        "out": 1.0,
    }
    if transfers["rfin"] == 0:
        raise AnalysisError("no signal reaches the output")
    return transfers, g0


def _term(density, transfer, signal, g0):
    """Share of the noise factor of a current density (A^2/Hz) against the source's 4 k T0 / Rs."""
    return density * abs(transfer / signal) ** 2 / (4 * BOLTZMANN * T0 * g0)


def _devices(name, devices):
    checked = []
    for index, pair in enumerate(devices):
        if len(pair) != 2:
            raise AnalysisError(f"{name} {index} is not (gm, gamma)")
        checked.append((_number(f"{name} {index} gm", pair[0], strict=True),
                        _number(f"{name} {index} gamma", pair[1], strict=True)))
    return checked


def _mirror_terms(mirrors, transfers, g0):
    total = 0.0
    for node, density in mirrors:
        if node not in NODES:
            raise AnalysisError(f"mirror noise at unknown node {node!r}; use one of {', '.join(NODES)}")
        total += _term(_number(f"mirror noise at {node}", density), transfers[node], transfers["rfin"], g0)
    return total


def _common_terms(transfers, g0, temperature, gm1, gamma1, rs_dc, load_noise, output_devices, mirrors,
                  termination_noisy, termination):
    signal = transfers["rfin"]
    terms = {
        # common gate: thesis eq. 4.10 with Q_in = 1, F - 1 = gamma / (gm1 Rs), scaled for the match by
        # (gm1 (1 + Rs / RS) / Gc)^2 with Gc = gm1 (1 + boost) + gmb1 + gds1, when nothing cancels it
        "m1": _term(thermal_noise(gamma1 * gm1, temperature), transfers["m1"], signal, g0),
        "rs": 0.0 if rs_dc is None else _term(thermal_noise(1 / rs_dc, temperature), transfers["rfin"], signal, g0),
        "load": _term(thermal_noise(_number("load_noise", load_noise), temperature), transfers["x"], signal, g0),
        # gain stage: thesis eq. 4.1 (Friis), its noise referred through the input stage's gain
        "gain_stage": sum((_term(thermal_noise(gamma * gm, temperature), 1.0, signal, g0)
                           for gm, gamma in output_devices), 0.0),
        "mirrors": _mirror_terms(mirrors, transfers, g0),
    }

    # the specification's NF has a noiseless termination; the term is there to show what a noisy one adds
    resistance = _number("termination", termination, strict=True)
    terms["termination"] = (_term(thermal_noise(1 / resistance, temperature), 1.0, signal, g0)
                            if termination_noisy else 0.0)
    return terms


def plain_noise(gm1, gmb1, gds1, gamma1, temperature, z_x, rs_dc=None, load_noise=0.0, output_devices=(),
                mirrors=(), c_in=0.0, frequency=0.0, rs=Z0, termination_noisy=False, termination=Z0):
    """Noise factor terms (F - 1 shares) of the common gate with its load at X and its gain stage.

    Devices and resistors are at temperature (K) and the source at T0. z_x (ohm) is the impedance at X apart
    from M1, load_noise the load's noise conductance (S, 1/R for a resistor, gamma gm for a device),
    output_devices the gain stage's (gm, gamma) with their gates on X, mirrors (node, noise density in
    A^2/Hz) for every bias mirror output, node one of NODES. Noise at the output, the termination's (1/R at
    temperature when termination_noisy) included, divides into the load as the signal current does.
    """
    return _cg_noise(gm1, gmb1, gds1, gamma1, temperature, z_x, rs_dc, load_noise, output_devices, mirrors, c_in,
                     frequency, rs, termination_noisy, termination, 0.0)


def _cg_noise(gm1, gmb1, gds1, gamma1, temperature, z_x, rs_dc, load_noise, output_devices, mirrors, c_in,
              frequency, rs, termination_noisy, termination, boost):
    gm1 = _number("gm1", gm1, strict=True)
    gamma1 = _number("gamma1", gamma1, strict=True)
    output_devices = _devices("output device", output_devices)
    z_x = _impedance("z_x", z_x)
    transconductance = sum(gm for gm, _ in output_devices)
    if output_devices and z_x == 0:
        raise AnalysisError("z_x is zero, so the gain stage sees no signal")
    cg_gain = z_x * transconductance if output_devices else 1.0
    transfers, g0 = _injections(gm1, gmb1, gds1, z_x, rs_dc, c_in, frequency, rs, boost, cg_gain, 0.0)
    return _common_terms(transfers, g0, temperature, gm1, gamma1, rs_dc, load_noise, output_devices, mirrors,
                         termination_noisy, termination)


def boosted_noise(gm1, gmb1, gds1, gamma1, temperature, z_x, boost, booster_gm, booster_gamma,
                  booster_load_noise=0.0, rs_dc=None, load_noise=0.0, output_devices=(), mirrors=(), c_in=0.0,
                  frequency=0.0, rs=Z0, termination_noisy=False, termination=Z0):
    """Noise factor terms of the gm-boosted common gate; the booster of gain boost drives M1's gate from rfin.

    M1's current, and with it its own and the load's noise at one gm/Id, falls by 1 + boost for one match.
    The booster's output noise at M1's gate, 4 k T (gamma gm + load noise) (boost / gm)^2, enters like M1's
    channel noise scaled by gm1^2. The other arguments are those of plain_noise.
    """
    boost = _number("boost", boost, strict=True)
    booster_gm = _number("booster_gm", booster_gm, strict=True)
    booster_gamma = _number("booster_gamma", booster_gamma, strict=True)
    terms = _cg_noise(gm1, gmb1, gds1, gamma1, temperature, z_x, rs_dc, load_noise, output_devices, mirrors, c_in,
                      frequency, rs, termination_noisy, termination, boost)

    gate = thermal_noise(booster_gamma * booster_gm + _number("booster_load_noise", booster_load_noise),
                         temperature) * (boost / booster_gm) ** 2
    gm1 = _number("gm1", gm1, strict=True)
    terms["booster"] = terms["m1"] * gate * gm1 ** 2 / thermal_noise(gamma1 * gm1, temperature)
    return terms


def cancellation_gain(cg_gain, rs=Z0, rs_dc=None):
    """CS path gain (output current per volt at rfin, S) that cancels M1's channel noise at the output.

    M1's noise current leaves rfin through the source and RS while it leaves X with the opposite sign, so it
    cancels when cs_gain = cg_gain (1 / Rs + 1 / RS).
    """
    cg_gain = _number("cg_gain", cg_gain, strict=True)
    return cg_gain * shunt_admittance(rs_dc).real + cg_gain / _number("rs", rs, strict=True)


def cancellation_residual(mismatch, gm1, gmb1, gds1, gamma1, temperature, cg_gain, rs=Z0, rs_dc=None):
    """M1's F share left at DC when the CS path gain is off the cancelling value by a fraction mismatch.

    F_m1 = (T / T0) gamma1 gm1 Rs (cg_gain (1/Rs + 1/RS) mismatch / (cg_gain Gc + cs_gain))^2 with
    Gc = gm1 + gmb1 + gds1 and gds1 z_x neglected.
    """
    mismatch = _number("mismatch", mismatch, low=-1.0)
    gm1 = _number("gm1", gm1, strict=True)
    conductance = gm1 + _number("gmb1", gmb1) + _number("gds1", gds1)
    needed = cancellation_gain(cg_gain, rs, rs_dc)
    cs_gain = needed * (1 + mismatch)
    ratio = (_number("temperature", temperature, strict=True) / T0)
    return (ratio * _number("gamma1", gamma1, strict=True) * gm1 * rs
            * (needed * mismatch / (cg_gain * conductance + cs_gain)) ** 2)


def cancelling_noise(gm1, gmb1, gds1, gamma1, temperature, z_x, cg_gain, cs_gm, cs_gamma, cs_gain=None,
                     cs_share=1.0, rs_dc=None, load_noise=0.0, output_devices=(), mirrors=(), c_in=0.0,
                     frequency=0.0, rs=Z0, termination_noisy=False, termination=Z0):
    """Noise factor terms of the noise-cancelling form.

    cg_gain is the output current per current into X (the common-gate path), cs_gain the output current per
    volt at rfin (cs_gm cs_share when None, cs_share the share of the CS device's drain current that reaches
    the output), output_devices the (gm, gamma) of devices whose noise lands at the output. M1's term is what
    the mismatch of cs_gain against cancellation_gain leaves; z_x (ohm) is the impedance at X apart from M1.
    """
    gm1 = _number("gm1", gm1, strict=True)
    gamma1 = _number("gamma1", gamma1, strict=True)
    cg_gain = _number("cg_gain", cg_gain, strict=True)
    cs_gm = _number("cs_gm", cs_gm, strict=True)
    cs_gamma = _number("cs_gamma", cs_gamma, strict=True)
    cs_share = _number("cs_share", cs_share, strict=True)
    cs_gain = cs_gm * cs_share if cs_gain is None else _number("cs_gain", cs_gain, strict=True)
    output_devices = _devices("output device", output_devices)
    transfers, g0 = _injections(gm1, gmb1, gds1, z_x, rs_dc, c_in, frequency, rs, 0.0, cg_gain, cs_gain)
    terms = _common_terms(transfers, g0, temperature, gm1, gamma1, rs_dc, load_noise, output_devices, mirrors,
                          termination_noisy, termination)
    terms["cs"] = _term(thermal_noise(cs_gamma * cs_gm, temperature), cs_share, transfers["rfin"], g0)
    return terms


def noise_factor(terms):
    """1 plus every named share."""
    if not terms:
        raise AnalysisError("no noise terms")
    return 1 + sum(_number(f"noise term {name}", value) for name, value in terms.items())


def nf_db(factor):
    return 10 * math.log10(_number("noise factor", factor, low=1.0))


# linearity

def vip3_from_taylor(gm, gm2):
    """Gate-referred VIP3 (V, amplitude of each tone) from gm (S) and gm2 = d^2 gm / dV^2 (A/V^3).

    With I = a1 v + a2 v^2 + a3 v^3 (thesis eq. 4.17), a1 = gm and a3 = gm2 / 6, so VIP3^2 = 4 a1 / (3 |a3|)
    = 8 gm / |gm2|. The first derivative of gm adds no third-order term of its own in a single device.
    """
    gm = _number("gm", gm, strict=True)
    gm2 = _number("gm2", gm2, low=-math.inf)
    return math.inf if gm2 == 0 else math.sqrt(8 * gm / abs(gm2))


def vip3_from_gm_id(density, gm_id, at, points=5):
    """Gate-referred VIP3 (V) at current density at from gm/Id (1/V) sampled against density (any one unit).

    With u = ln J and h(u) = gm/Id, du/dV = h, so the Taylor terms of the drain current are a1 = h J and
    a3 = J h (h^2 + 3 h h' + h'^2 + h h'') / 6, with ' the derivative in u, and VIP3^2 = 4 a1 / (3 |a3|)
    = 8 / |h^2 + 3 h h' + h'^2 + h h''|. The derivatives come from a polynomial of degree at most 4 through
    the nearest points samples in u; h is smooth in ln J where gm itself bends like a square root.
    """
    density = [_number(f"density {index}", value, strict=True) for index, value in enumerate(density)]
    gm_id = [_number(f"gm/Id {index}", value, strict=True) for index, value in enumerate(gm_id)]
    at = _number("density", at, strict=True)
    if len(density) != len(gm_id):
        raise AnalysisError(f"{len(density)} densities against {len(gm_id)} gm/Id values")
    if len(set(density)) != len(density):
        raise AnalysisError("repeated density in the gm/Id table")
    if len(density) < 3:
        raise AnalysisError("at least three samples of gm/Id are needed")
    if not min(density) <= at <= max(density):
        raise AnalysisError(f"density {at:g} lies outside the table ({min(density):g} to {max(density):g})")

    place = math.log(at)
    logs = [math.log(value) for value in density]
    nearest = sorted(range(len(logs)), key=lambda index: (abs(logs[index] - place), index))[:max(3, points)]
    offsets = numpy.array([logs[index] - place for index in nearest])
    scale = max(abs(offsets))
    values = numpy.array([gm_id[index] for index in nearest])
    fit = numpy.polynomial.Polynomial.fit(offsets / scale, values, min(4, len(nearest) - 1), domain=[-1, 1])
    h = fit(0.0)
    first = fit.deriv(1)(0.0) / scale
    second = fit.deriv(2)(0.0) / scale ** 2
    curvature = abs(h * h + 3 * h * first + first * first + h * second)
    return math.inf if curvature == 0 else math.sqrt(8 / curvature)


def combined_vip3(devices):
    """VIP3 (V) of devices sharing one gate voltage, each (gm in S, VIP3 in V), their cubic terms adding.

    Each device's a3 is 4 gm / (3 VIP3^2); the sum of gm over the sum of a3 gives the pair's figure. Adding
    the cubic terms in magnitude is the worst case.
    """
    devices = list(devices)
    if not devices:
        raise AnalysisError("no devices")
    transconductance = 0.0
    cubic = 0.0
    for index, (gm, vip3) in enumerate(devices):
        gm = _number(f"device {index} gm", gm, strict=True)
        vip3 = _number(f"device {index} VIP3", vip3, strict=True, allow_inf=True)
        transconductance += gm
        cubic += gm / vip3 ** 2
    return math.inf if cubic == 0 else math.sqrt(transconductance / cubic)


def cascaded_vip3(output_vip3, x_gain, input_vip3=math.inf):
    """Input-referred VIP3 (V at rfin) of the input stage and the output devices behind a gain x_gain = v_x/v_in.

    thesis eq. 4.4 in amplitudes: 1 / V^2 = 1 / V1^2 + (v_x/v_in)^2 / V2^2.
    """
    output_vip3 = _number("output VIP3", output_vip3, strict=True, allow_inf=True)
    input_vip3 = _number("input VIP3", input_vip3, strict=True, allow_inf=True)
    x_gain = abs(complex(x_gain))
    if not math.isfinite(x_gain) or x_gain == 0:
        raise AnalysisError(f"v_x/v_in is {x_gain}")
    inverse = 1 / input_vip3 ** 2 + (x_gain / output_vip3) ** 2
    return math.inf if inverse == 0 else 1 / math.sqrt(inverse)


def x_gain(y_m1, z_x):
    """v_x/v_in of the common gate: the current y_m1 v_in (S) into the impedance z_x (ohm) at X apart from M1."""
    y_m1 = complex(y_m1)
    if not cmath.isfinite(y_m1) or y_m1.real <= 0:
        raise AnalysisError(f"M1's admittance {y_m1} is not that of a conducting device")
    return y_m1 * _impedance("z_x", z_x)


def dbm(amplitude, resistance=Z0):
    """Power in dBm of a sine of amplitude (V) across resistance (ohm); at rfin under match, the available power."""
    amplitude = _number("amplitude", amplitude, strict=True)
    return 10 * math.log10(amplitude ** 2 / (2 * _number("resistance", resistance, strict=True)) / 1e-3)


# node X

def cg_output_resistance(gm1, gmb1, gds1, source_resistance, boost=0.0):
    """Output resistance (ohm) at M1's drain, degenerated by source_resistance (ohm, Rs in parallel with RS)."""
    gm1 = _number("gm1", gm1, strict=True)
    gmb1 = _number("gmb1", gmb1)
    gds1 = _number("gds1", gds1)
    source = _number("source_resistance", source_resistance)
    if gds1 == 0:
        return math.inf
    return (1 + (gm1 * (1 + _number("boost", boost)) + gmb1) * source) / gds1 + source


def pole_at_x(m1_cdd, gates=(), wiring=0.0, conductances=None, m1_output_resistance=math.inf, others=None):
    """Capacitance, resistance and pole at X, term by term.

    m1_cdd (F) is M1's drain capacitance. Each gate is a mapping with "name", "cgg" (F), and optionally "cgd"
    (F) with "gain" (|v_drain / v_gate|) for its Miller term, "mim" (F) when the gate is AC-coupled,
    "bottom" (the MIM's bottom plate as a fraction of the MIM) and "bottom_at_x" (True when the bottom plate
    is on X). List every output gate, the trim legs that are off included. conductances (S) name what loads X
    besides M1, whose output resistance (ohm) is m1_output_resistance.

    Returns "capacitance" (F by name, each coupled term scaled by its MIM's series division so they add up),
    "conductance" (S by name), "c_x" (F), "r_x" (ohm) and "f_x" (Hz) = 1 / (2 pi r_x c_x).
    """
    capacitance = {"m1_cdd": _number("m1_cdd", m1_cdd)}
    names = set(capacitance)
    for index, gate in enumerate(gates):
        if not isinstance(gate, Mapping) or "name" not in gate or "cgg" not in gate:
            raise AnalysisError(f"gate {index} needs a name and cgg")
        unknown = set(gate) - GATE_KEYS
        if unknown:
            raise AnalysisError(f"gate {gate['name']} has unknown keys {', '.join(sorted(unknown))}")
        if "gain" in gate and "cgd" not in gate:
            raise AnalysisError(f"gate {gate['name']} has a Miller gain but no cgd")
        name = str(gate["name"])
        if name in names:
            raise AnalysisError(f"gate {name} is listed twice")
        names.add(name)
        pieces = {f"{name}_gate": _number(f"{name} cgg", gate["cgg"])}
        if "cgd" in gate:
            pieces[f"{name}_miller"] = _number(f"{name} cgd", gate["cgd"]) * _number(f"{name} gain",
                                                                                     gate.get("gain", 0.0))
        bottom = _number(f"{name} bottom", gate.get("bottom", 0.0))
        if "mim" in gate:
            mim = _number(f"{name} mim", gate["mim"], strict=True)
            plate = bottom * mim
            if gate.get("bottom_at_x", True):
                capacitance[f"{name}_mim_bottom"] = plate
            else:
                pieces[f"{name}_mim_bottom"] = plate
            behind = sum(pieces.values())
            division = mim / (mim + behind)
            pieces = {key: value * division for key, value in pieces.items()}
        elif bottom:
            raise AnalysisError(f"gate {name} has a bottom plate fraction but no mim")
        capacitance.update(pieces)
    capacitance["wiring"] = _number("wiring", wiring)
    for name, value in (others or {}).items():
        if name in capacitance:
            raise AnalysisError(f"capacitance {name} is listed twice")
        capacitance[name] = _number(name, value)
    c_x = sum(capacitance.values())
    if c_x == 0:
        raise AnalysisError("X holds no capacitance")

    conductance = {name: _number(name, value) for name, value in (conductances or {}).items()}
    resistance = _number("m1_output_resistance", m1_output_resistance, strict=True, allow_inf=True)
    conductance["m1_output"] = 0.0 if math.isinf(resistance) else 1 / resistance
    total = sum(conductance.values())
    if total == 0:
        raise AnalysisError("X has no resistance to ground; the pole is at DC")
    r_x = 1 / total
    return {"capacitance": capacitance, "conductance": conductance, "c_x": c_x, "r_x": r_x,
            "f_x": 1 / (2 * math.pi * r_x * c_x)}


# headroom

def headroom(stack, supply):
    """Margin (V) of one stack between the rails and the entry that takes the most of the supply.

    stack lists (name, volts) from rail to rail: VDS,sat of a device that must stay saturated, VGS or VSG of
    a diode, or a node voltage set elsewhere. Returns "margin" = supply - sum, "needed" and "limiting".
    """
    supply = _number("supply", supply, strict=True)
    stack = list(stack)
    if not stack:
        raise AnalysisError("empty stack")
    seen = set()
    needed = 0.0
    limiting = None
    for entry in stack:
        if len(entry) != 2 or not str(entry[0]):
            raise AnalysisError(f"stack entry {entry!r} is not (name, volts)")
        name, volts = str(entry[0]), _number(f"{entry[0]} voltage", entry[1])
        if name in seen:
            raise AnalysisError(f"{name} appears twice in one stack")
        seen.add(name)
        needed += volts
        if limiting is None or volts > limiting[1]:
            limiting = (name, volts)
    return {"margin": supply - needed, "needed": needed, "limiting": limiting[0]}


def worst_headroom(paths, supply):
    """The stacked path (by name) with the least margin, with its margin and limiting entry."""
    if not paths:
        raise AnalysisError("no stacked paths")
    worst = None
    for name, stack in paths.items():
        result = headroom(stack, supply)
        if worst is None or result["margin"] < worst["margin"]:
            worst = {"path": name, **result}
    return worst


# gain

def s21_estimate(y_m1, shunt, z_x, gm_out, r_out=math.inf, z0=Z0):
    """S21 from the current-gain chain between two z0 ports, each factor named.

    "input" is the share of the source's Norton current that enters M1 (y_m1 against z0 and shunt, both S),
    "x" the output current per current into X (gm_out z_x, with z_x the impedance at X apart from M1),
    "output" the share of that current reaching the termination past the output resistance r_out (ohm).
    S21 = 2 input x output.
    """
    y_m1 = complex(y_m1)
    shunt = complex(shunt)
    if not (cmath.isfinite(y_m1) and cmath.isfinite(shunt)) or y_m1.real <= 0 or shunt.real < 0:
        raise AnalysisError(f"admittances {y_m1} and {shunt} are not those of a common-gate input")
    z0 = _number("z0", z0, strict=True)
    z_x = _impedance("z_x", z_x)
    r_out = _number("r_out", r_out, strict=True, allow_inf=True)
    factors = {
        "input": y_m1 / (1 / z0 + shunt + y_m1),
        "x": _number("gm_out", gm_out, strict=True) * z_x,
        "output": 1.0 if math.isinf(r_out) else r_out / (r_out + z0),
    }
    s21 = 2 * factors["input"] * factors["x"] * factors["output"]
    if s21 == 0:
        raise AnalysisError("no gain: z_x is zero")
    return {**factors, "s21": s21, "s21_db": 20 * math.log10(abs(s21))}


def trim_step_db(current_low, current_high, exponent):
    """Gain step (dB) between two output-stage currents (A) when gm goes as current to the power exponent."""
    low = _number("current_low", current_low, strict=True)
    high = _number("current_high", current_high, strict=True)
    exponent = _number("exponent", exponent, strict=True)
    if exponent > 1:
        raise AnalysisError(f"gm cannot rise faster than the current (exponent {exponent:g})")
    return 20 * exponent * math.log10(high / low)
