import math

import numpy
import pytest

from bustle.analysis import lna
from bustle.analysis.lna import AnalysisError

# the design review's input stage at tt: M1 at 1.25 mA with gm1 16.42 mS (gm/Id 13.1) and gmb1 2.74 mS,
# gamma 0.85, RS 200 ohm, a 2 mS resistive load at X, 27 C against a source at 290 K
GM1 = 16.42e-3
GMB1 = 2.74e-3
GAMMA1 = 0.85
RS_DC = 200.0
LOAD = 2e-3
TT = 300.15
THETA = TT / 290


def close(value, expected, rel=1e-3):
    return value == pytest.approx(expected, rel=rel)


# corners and tables

def test_corner_temperatures():
    assert lna.corner_temperature("tt") == pytest.approx(300.15)
    assert lna.corner_temperature("ss_hot") == pytest.approx(358.15)
    assert lna.corner_temperature("headroom") == pytest.approx(233.15)
    assert lna.CASES["headroom"] == ("ss", "wcs", -40.0, 1.14)
    with pytest.raises(AnalysisError):
        lna.corner_temperature("typical")


def entry(**changes):
    # nmos at l 0.13 um and 10 uA/um, the plan's figures
    values = {"id_ua_um": 10.0, "gm_id_per_v": 12.7, "gm_us_um": 127.0, "gmb_us_um": 22.0, "gds_us_um": 8.0,
              "vdsat_v": 0.08, "cgg_ff_um": 1.24, "cdd_ff_um": 0.64, "cgd_ff_um": 0.42, "ft_ghz": 16.4,
              "gamma": 0.85}
    values.update(changes)
    return values


def test_device_from_a_table_entry():
    # 125 um at 10 uA/um: 1.25 mA, gm 127 uS/um x 125 = 15.875 mS, Cdd 0.64 x 125 = 80 fF, Cgg 155 fF
    figures = lna.device(entry(), 125.0)
    assert close(figures["current"], 1.25e-3)
    assert close(figures["gm"], 15.875e-3)
    assert close(figures["gmb"], 2.75e-3)
    assert close(figures["gds"], 1.0e-3)
    assert close(figures["cdd"], 80e-15)
    assert close(figures["cgg"], 155e-15)
    assert close(figures["cgd"], 52.5e-15)
    assert close(figures["ft"], 16.4e9)
    assert figures["gamma"] == 0.85


def test_device_reads_an_object_with_attributes():
    class Row:
        pass

    row = Row()
    for key, value in entry().items():
        setattr(row, key, value)
    assert lna.device(row, 10.0) == lna.device(entry(), 10.0)


@pytest.mark.parametrize("garbled", [
    {"gamma": math.nan}, {"cdd_ff_um": math.inf}, {"cgg_ff_um": -1.24}, {"gm_id_per_v": 0.0},
    {"ft_ghz": "16.4"}, {"gds_us_um": None}, {"gamma": True}, {"gm_us_um": 150.0},
])
def test_garbled_table_entry_raises(garbled):
    with pytest.raises(AnalysisError):
        lna.device(entry(**garbled), 125.0)


@pytest.mark.parametrize("key", lna.TABLE_KEYS)
def test_missing_table_key_raises(key):
    values = entry()
    del values[key]
    with pytest.raises(AnalysisError, match=key):
        lna.device(values, 125.0)


def test_no_entry_or_width_raises():
    with pytest.raises(AnalysisError):
        lna.device(None, 125.0)
    with pytest.raises(AnalysisError):
        lna.device(entry(), 0.0)


# input admittance and S11

def test_common_gate_admittance_without_gds():
    # 16.42 + 2.74 + 1/200 = 24.16 mS; gamma = (1 - 1.208) / (1 + 1.208) = -0.09420, S11 = -20.52 dB
    admittance = lna.input_admittance(GM1, GMB1, 0.0, 500.0, RS_DC)
    assert close(admittance.real, 24.16e-3) and admittance.imag == 0
    assert lna.s11_db(admittance) == pytest.approx(-20.519, abs=0.005)


def test_common_gate_admittance_with_the_gds_z_x_term():
    # gds1 1 mS into z_x 500 ohm: (16.42 + 2.74 + 1) / (1 + 0.5) = 13.44 mS, plus 5 mS = 18.44 mS;
    # gamma = (1 - 0.922) / 1.922 = 0.04058, S11 = -27.83 dB
    admittance = lna.input_admittance(GM1, GMB1, 1e-3, 500.0, RS_DC)
    assert close(admittance.real, 18.44e-3)
    assert lna.s11_db(admittance) == pytest.approx(-27.833, abs=0.005)

    # a shorted X leaves gm1 + gmb1 + gds1 = 20.16 mS
    assert close(lna.cg_admittance(GM1, GMB1, 1e-3, 0.0).real, 20.16e-3)


def test_boosted_admittance():
    # half of M1's gm doubled by a booster of gain 1: 8.21 x 2 + 2.74 = 19.16 mS, as the plain stage
    assert close(lna.cg_admittance(GM1 / 2, GMB1, 0.0, 500.0, boost=1.0).real, 19.16e-3)


def test_complementary_admittance():
    # thesis eq. 4.15: 10 + 8 = 18 mS; gamma = (1 - 0.9) / 1.9 = 0.05263, S11 = -25.58 dB
    admittance = lna.complementary_admittance(10e-3, 8e-3)
    assert close(admittance.real, 18e-3)
    assert lna.s11_db(admittance) == pytest.approx(-25.575, abs=0.005)
    assert lna.s11_db(lna.complementary_admittance(10e-3, 10e-3)) == -math.inf


def test_input_capacitance_and_s11_at_two_gigahertz():
    # 120 + 30 + 15 + 5 = 170 fF; at 2 GHz wC = 2.1363 mS, Y = 24.16 + j2.136 mS,
    # gamma = (-0.208 - j0.1068) / (2.208 + j0.1068), |gamma| = 0.23382 / 2.21058 = 0.10578, S11 = -19.51 dB
    terms = lna.input_capacitance(120e-15, 30e-15, pad=15e-15, wiring=5e-15)
    assert close(terms["total"], 170e-15)
    admittance = lna.input_admittance(GM1, GMB1, 0.0, 500.0, RS_DC, c_in=terms["total"], frequency=2e9)
    assert close(admittance.imag, 2.1363e-3)
    assert lna.s11_db(admittance) == pytest.approx(-19.512, abs=0.005)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_s11_is_found_first_or_last(reverse):
    frequencies = [0.2e9, 1e9, 2e9]
    points = [(frequency, lna.input_admittance(GM1, GMB1, 0.0, 500.0, RS_DC, 170e-15, frequency))
              for frequency in frequencies]
    if reverse:
        points.reverse()
    frequency, value = lna.worst_s11(points)
    assert frequency == 2e9
    assert value == pytest.approx(-19.512, abs=0.005)


def test_admittance_outside_its_validity_raises():
    with pytest.raises(AnalysisError):
        lna.cg_admittance(GM1, GMB1, 1e-3, -500.0)
    with pytest.raises(AnalysisError):
        lna.cg_admittance(GM1, GMB1, 1e-3, complex(-1, 300))
    with pytest.raises(AnalysisError):
        lna.cg_admittance(0.0, GMB1, 1e-3, 500.0)
    with pytest.raises(AnalysisError):
        lna.cg_admittance(GM1, -GMB1, 1e-3, 500.0)
    with pytest.raises(AnalysisError):
        lna.cg_admittance(GM1, GMB1, 1e-3, math.inf)
    with pytest.raises(AnalysisError):
        lna.input_admittance(GM1, GMB1, 0.0, 500.0, rs_dc=0.0)
    with pytest.raises(AnalysisError):
        lna.s11_db(complex(-0.01, 0))
    with pytest.raises(AnalysisError):
        lna.worst_s11([])


# noise, plain cascade

def test_plain_noise_terms_of_the_design_review():
    # theta = 300.15 / 290 = 1.0350, Gs + GR = 20 + 5 = 25 mS, Gc = gm1 + gmb1 = 19.16 mS
    # m1   = theta gamma gm1 (Gs + GR)^2 / (Gs Gc^2)      = 1.035 x 0.85 x 16.42m x 0.025^2 / (0.02 x 0.01916^2)
    #      = 1.2297
    # rs   = theta Rs / RS                                 = 1.035 x 50 / 200 = 0.2588
    # load = theta g_load (Gs + GR + Gc)^2 / (Gs Gc^2)     = 1.035 x 2m x 0.04416^2 / (0.02 x 0.01916^2) = 0.5498
    # F = 3.0382, NF = 4.826 dB (the review quoted 1.23, 0.26 and 0.55, NF 4.83 dB)
    terms = lna.plain_noise(GM1, GMB1, 0.0, GAMMA1, TT, 500.0, rs_dc=RS_DC, load_noise=LOAD)
    assert close(terms["m1"], 1.2297)
    assert close(terms["rs"], 0.25875)
    assert close(terms["load"], 0.5498)
    assert terms["gain_stage"] == terms["mirrors"] == terms["termination"] == 0
    assert lna.nf_db(lna.noise_factor(terms)) == pytest.approx(4.826, abs=0.001)


@pytest.mark.parametrize("z_x", [100.0, 1000.0])
def test_plain_noise_with_gds_does_not_move_with_z_x(z_x):
    # gds1 1 mS: the (1 + gds1 z_x) factor divides signal and noise alike, Gc = 20.16 mS
    # m1   = 1.035 x 0.85 x 16.42m x 0.025^2 / (0.02 x 0.02016^2) = 1.1107
    # load = 1.035 x 2m x 0.04516^2 / (0.02 x 0.02016^2)          = 0.5194
    terms = lna.plain_noise(GM1, GMB1, 1e-3, GAMMA1, TT, z_x, rs_dc=RS_DC, load_noise=LOAD)
    assert close(terms["m1"], 1.1107)
    assert close(terms["load"], 0.5194)


def test_plain_noise_gain_stage_mirrors_and_termination():
    # output devices of 10 mS (gamma 0.85) and 10 mS (gamma 1.4) on X of 500 ohm: cg gain 500 x 20m = 10,
    # source to output current gain A = 10 x 19.16 / 44.16 = 4.339
    # gain stage = theta (0.0085 + 0.014) / (Gs A^2)          = 1.035 x 0.0225 / (0.02 x 18.825) = 0.06185
    # noisy 50 ohm termination = theta (1/50) / (Gs A^2)      = 1.035 / 18.825 = 0.05498
    # mirror sink at rfin, gm 2 mS, gamma 0.85, ratio 40, unfiltered: theta x 0.85 x 2m x 41 / Gs = 3.607
    sink = lna.mirror_noise(2e-3, 0.85, TT, 40)
    terms = lna.plain_noise(GM1, GMB1, 0.0, GAMMA1, TT, 500.0, rs_dc=RS_DC, load_noise=LOAD,
                            output_devices=[(10e-3, 0.85), (10e-3, 1.4)], mirrors=[("rfin", sink)],
                            termination_noisy=True)
    assert close(terms["gain_stage"], 0.06185)
    assert close(terms["termination"], 0.05498)
    assert close(terms["mirrors"], 3.607)
    assert close(terms["m1"], 1.2297)

    # the specification's bench: the termination is noiseless
    quiet = lna.plain_noise(GM1, GMB1, 0.0, GAMMA1, TT, 500.0, rs_dc=RS_DC, load_noise=LOAD,
                            output_devices=[(10e-3, 0.85), (10e-3, 1.4)])
    assert quiet["termination"] == 0


def test_mirror_noise_with_its_gate_filter():
    # 5 MHz gate filter at 1 GHz: |H|^2 = 1 / (1 + 200^2), so 1 + 40 |H|^2 = 1.0010;
    # at rfin: 1.035 x 0.85 x 2m x 1.0010 / 0.02 = 0.08806
    sink = lna.mirror_noise(2e-3, 0.85, TT, 40, frequency=1e9, corner=5e6)
    terms = lna.plain_noise(GM1, GMB1, 0.0, GAMMA1, TT, 500.0, rs_dc=RS_DC, mirrors=[("rfin", sink)])
    assert close(terms["mirrors"], 0.08806)

    # own=False keeps only the reference and filter parts: 4 k T x 0.85 x 2m x 40 / (1 + 200^2)
    reference = lna.mirror_noise(2e-3, 0.85, TT, 40, frequency=1e9, corner=5e6, own=False)
    assert close(reference, 4 * lna.BOLTZMANN * TT * 0.85 * 2e-3 * 40 / (1 + 200 ** 2))

    # a filter resistor of 10 kOhm adds 4 k T R gm^2 |H|^2
    resistor = lna.mirror_noise(2e-3, 0.85, TT, 0, frequency=1e9, corner=5e6, r_filter=1e4, own=False)
    assert close(resistor, 4 * lna.BOLTZMANN * TT * 1e4 * 4e-6 / (1 + 200 ** 2))


# noise, gm-boosted common gate

def test_boosted_noise_divides_m1_and_load_by_one_plus_a():
    # at 290 K with no RS, gmb1 or gds1; plain: gm1 16 mS, load 2 mS; boosted by A = 1: gm1 8 mS, load 1 mS
    # plain m1   = 0.85 x 16m x 0.02^2 / (0.02 x 0.016^2) = 1.0625, load = 2m x 0.036^2 / (0.02 x 0.016^2) = 0.50625
    # boosted m1 = 0.85 x 8m x 0.02^2 / (0.02 x 0.016^2)  = 0.53125, load = 1m x 0.036^2 / (0.02 x 0.016^2) = 0.253125
    # booster of 5 mS, gamma 1: 4 k T gamma / gm (A)^2 at M1's gate, times gm1^2:
    #   1/5m x 8m^2 x 0.02^2 / (0.02 x 0.016^2) = 1.0
    plain = lna.plain_noise(16e-3, 0.0, 0.0, 0.85, 290.0, 500.0, load_noise=2e-3)
    boosted = lna.boosted_noise(8e-3, 0.0, 0.0, 0.85, 290.0, 500.0, 1.0, 5e-3, 1.0, load_noise=1e-3)
    assert close(plain["m1"], 1.0625) and close(plain["load"], 0.50625)
    assert close(boosted["m1"], 0.53125) and close(boosted["load"], 0.253125)
    assert close(boosted["booster"], 1.0)
    assert boosted["rs"] == 0


# noise, noise-cancelling form

def test_cancellation_condition():
    # the CS path must give cg_gain (1/Rs + 1/RS) = 4 x (20 + 5) mS = 100 mS of output current a volt
    assert close(lna.cancellation_gain(4.0, rs_dc=RS_DC), 0.1)
    assert close(lna.cancellation_gain(4.0), 0.08)


def test_cancelling_noise_at_the_condition():
    # cg_gain 4, CS of 100 mS (gamma 1) straight to the output; signal gain (4 x 19.16 + 100) / 44.16 = 4
    # m1   = 0 at the condition
    # rs   = 1.035 x 50 / 200 = 0.2588, as the source's own path
    # load = theta g_load 4^2 0.04416^2 / (Gs (4 x 0.01916 + 0.1)^2) = theta g_load / Gs = 1.035 x 0.1 = 0.1035
    # cs   = theta gamma3 gm3 / (Gs 4^2) = 1.035 x 0.1 x 50 / 16 = 0.3234
    terms = lna.cancelling_noise(GM1, GMB1, 0.0, GAMMA1, TT, 100.0, 4.0, 0.1, 1.0, rs_dc=RS_DC, load_noise=LOAD)
    assert terms["m1"] == pytest.approx(0, abs=1e-12)
    assert close(terms["rs"], 0.25875)
    assert close(terms["load"], 0.1035)
    assert close(terms["cs"], 0.3234)


@pytest.mark.parametrize("mismatch, expected", [(0.1, 0.0020734), (-0.1, 0.0026010)])
def test_cancelling_residual_for_a_mismatch(mismatch, expected):
    # F_m1 = theta gamma gm1 Rs (cg_gain (Gs + GR) mismatch / (cg_gain Gc + cs_gain))^2
    # +10 %: 1.035 x 0.85 x 16.42m x 50 x (4 x 0.025 x 0.1 / (0.07664 + 0.11))^2 = 0.72226 x 0.053579^2 = 0.0020734
    # -10 %: 0.72226 x (0.01 / (0.07664 + 0.09))^2 = 0.0026010
    residual = lna.cancellation_residual(mismatch, GM1, GMB1, 0.0, GAMMA1, TT, 4.0, rs_dc=RS_DC)
    assert close(residual, expected)
    terms = lna.cancelling_noise(GM1, GMB1, 0.0, GAMMA1, TT, 100.0, 4.0, 0.1, 1.0, cs_gain=0.1 * (1 + mismatch),
                                 rs_dc=RS_DC)
    assert close(terms["m1"], expected)


def test_noise_outside_its_validity_raises():
    with pytest.raises(AnalysisError):
        lna.plain_noise(GM1, GMB1, 0.0, GAMMA1, TT, -500.0, rs_dc=RS_DC)
    with pytest.raises(AnalysisError):
        lna.plain_noise(0.0, GMB1, 0.0, GAMMA1, TT, 500.0)
    with pytest.raises(AnalysisError):
        lna.plain_noise(GM1, GMB1, 0.0, GAMMA1, 0.0, 500.0)
    with pytest.raises(AnalysisError):
        lna.plain_noise(GM1, GMB1, 0.0, math.nan, TT, 500.0)
    with pytest.raises(AnalysisError):
        lna.plain_noise(GM1, GMB1, 0.0, GAMMA1, TT, 0.0, output_devices=[(10e-3, 0.85)])
    with pytest.raises(AnalysisError):
        lna.plain_noise(GM1, GMB1, 0.0, GAMMA1, TT, 500.0, output_devices=[(10e-3,)])
    with pytest.raises(AnalysisError):
        lna.plain_noise(GM1, GMB1, 0.0, GAMMA1, TT, 500.0, mirrors=[("gate", 1e-22)])
    with pytest.raises(AnalysisError):
        lna.plain_noise(GM1, GMB1, 0.0, GAMMA1, TT, 500.0, mirrors=[("rfin", -1e-22)])
    with pytest.raises(AnalysisError):
        lna.boosted_noise(GM1, GMB1, 0.0, GAMMA1, TT, 500.0, 0.0, 5e-3, 1.0)
    with pytest.raises(AnalysisError):
        lna.noise_factor({"m1": 1.0, "load": math.inf})
    with pytest.raises(AnalysisError):
        lna.noise_factor({})
    with pytest.raises(AnalysisError):
        lna.nf_db(0.9)


# linearity

def test_vip3_from_taylor_terms():
    # gm 10 mS, d^2 gm / dV^2 = 0.5 A/V^3: VIP3 = sqrt(8 x 0.01 / 0.5) = 0.4 V
    assert close(lna.vip3_from_taylor(10e-3, 0.5), 0.4)
    assert close(lna.vip3_from_taylor(10e-3, -0.5), 0.4)
    assert lna.vip3_from_taylor(10e-3, 0.0) == math.inf


def test_vip3_from_gm_id_in_weak_inversion():
    # constant gm/Id = 1 / (n UT) with n UT = 1.3 x 25.85 mV = 33.6 mV: VIP3 = sqrt(8) n UT = 95.1 mV
    slope = 1.3 * 0.025852
    density = [0.01, 0.02, 0.05, 0.1, 0.2, 0.5]
    assert close(lna.vip3_from_gm_id(density, [1 / slope] * len(density), 0.07), math.sqrt(8) * slope)


@pytest.mark.parametrize("step", [0.05, 0.1])
def test_vip3_from_gm_id_of_a_cubic_law(step):
    # J = k v^2 + c v^3 per um with k = 100 uA/V^2, c = -20 uA/V^3; at v = 0.3 V, a1 = 2 k v + 3 c v^2 = 54.6 uS
    # and a3 = c, so VIP3 = sqrt(4 x 54.6 / (3 x 20)) = 1.908 V
    k, c = 1e-4, -2e-5
    volts = numpy.arange(0.1, 0.5001, step)
    density = k * volts ** 2 + c * volts ** 3
    gm_id = (2 * k * volts + 3 * c * volts ** 2) / density
    at = k * 0.09 + c * 0.027
    assert lna.vip3_from_gm_id(density * 1e6, gm_id, at * 1e6) == pytest.approx(1.908, rel=0.01)


def test_vip3_from_gm_id_rejects_a_bad_table():
    with pytest.raises(AnalysisError):
        lna.vip3_from_gm_id([1, 2, 5], [20, 18], 2)
    with pytest.raises(AnalysisError):
        lna.vip3_from_gm_id([1, 2], [20, 18], 1.5)
    with pytest.raises(AnalysisError):
        lna.vip3_from_gm_id([1, 2, 5], [20, 18, 15], 8)
    with pytest.raises(AnalysisError):
        lna.vip3_from_gm_id([1, 2, 5], [20, math.nan, 15], 2)
    with pytest.raises(AnalysisError):
        lna.vip3_from_gm_id([1, 2, 2], [20, 18, 15], 2)


@pytest.mark.parametrize("reverse", [False, True])
def test_combined_vip3_of_the_design_review(reverse):
    # equal gm, 0.41 V (nmos) and 0.96 V (pmos): sqrt(2 / (1/0.41^2 + 1/0.96^2)) = sqrt(2 / 7.0339) = 0.5332 V
    devices = [(1e-3, 0.41), (1e-3, 0.96)]
    if reverse:
        devices.reverse()
    assert close(lna.combined_vip3(devices), 0.5332)


def test_cascaded_iip3_in_dbm():
    # thesis eq. 4.4 with v_x/v_in 5.9 and a linear input stage: 0.5332 / 5.9 = 90.38 mV at rfin,
    # 0.09038^2 / 100 = 81.68 uW = -10.88 dBm (the review quoted about -10.9 dBm)
    output = lna.combined_vip3([(1e-3, 0.41), (1e-3, 0.96)])
    amplitude = lna.cascaded_vip3(output, 5.9)
    assert close(amplitude, 0.09038)
    assert lna.dbm(amplitude) == pytest.approx(-10.879, abs=0.005)

    # an input stage of 1 V: 1 / sqrt(1 + (5.9 / 0.5332)^2) = 1 / sqrt(123.43) = 90.01 mV
    assert close(lna.cascaded_vip3(output, 5.9, input_vip3=1.0), 0.09001)

    # 0.2 V into 50 ohm: 0.04 / 100 = 0.4 mW, -3.98 dBm
    assert lna.dbm(0.2) == pytest.approx(-3.979, abs=0.001)


def test_x_gain_of_the_common_gate():
    # 19.16 mS into 500 ohm: v_x/v_in = 9.58
    assert close(abs(lna.x_gain(19.16e-3, 500.0)), 9.58)
    with pytest.raises(AnalysisError):
        lna.x_gain(19.16e-3, -500.0)


def test_linearity_outside_its_validity_raises():
    with pytest.raises(AnalysisError):
        lna.vip3_from_taylor(0.0, 0.5)
    with pytest.raises(AnalysisError):
        lna.combined_vip3([])
    with pytest.raises(AnalysisError):
        lna.combined_vip3([(1e-3, 0.0)])
    with pytest.raises(AnalysisError):
        lna.cascaded_vip3(0.53, 0.0)
    with pytest.raises(AnalysisError):
        lna.cascaded_vip3(0.53, math.nan)
    with pytest.raises(AnalysisError):
        lna.dbm(-0.1)


# node X

def gates():
    # pmos output gate behind 500 fF with its bottom plate (5 %) on X, nmos output gate with the bottom plate
    # on its own side, and a trim leg that is off, DC-coupled
    return [
        {"name": "mp", "cgg": 40e-15, "cgd": 8e-15, "gain": 0.5, "mim": 500e-15, "bottom": 0.05},
        {"name": "mn", "cgg": 30e-15, "cgd": 6e-15, "gain": 0.5, "mim": 500e-15, "bottom": 0.05,
         "bottom_at_x": False},
        {"name": "leg2", "cgg": 5e-15},
    ]


def test_pole_at_x_term_by_term():
    # mp: 40 + 4 (Miller) behind 500 fF, division 500 / 544: 36.765 + 3.676, bottom plate 25 fF on X
    # mn: 30 + 3 + 25 (bottom) behind 500 fF, division 500 / 558: 26.882 + 2.688 + 22.401
    # C_X = 80 (M1 Cdd) + 36.765 + 3.676 + 25 + 26.882 + 2.688 + 22.401 + 5 + 10 (wiring) = 212.41 fF
    # M1's output resistance with 1 mS gds and 40 ohm (50 || 200) at its source:
    #   (1 + 19.16m x 40) / 1m + 40 = 1806.4 ohm; R_X = 1 / (2m + 1 / 1806.4) = 391.61 ohm
    # f_X = 1 / (2 pi x 391.61 x 212.41 fF) = 1.913 GHz
    output = lna.cg_output_resistance(GM1, GMB1, 1e-3, 40.0)
    assert close(output, 1806.4)
    pole = lna.pole_at_x(80e-15, gates(), wiring=10e-15, conductances={"load": LOAD}, m1_output_resistance=output)
    terms = pole["capacitance"]
    assert close(terms["mp_gate"], 36.765e-15)
    assert close(terms["mp_miller"], 3.6765e-15)
    assert close(terms["mp_mim_bottom"], 25e-15)
    assert close(terms["mn_gate"], 26.882e-15)
    assert close(terms["mn_miller"], 2.6882e-15)
    assert close(terms["mn_mim_bottom"], 22.401e-15)
    assert terms["leg2_gate"] == 5e-15
    assert close(pole["c_x"], 212.41e-15)
    assert close(pole["r_x"], 391.61)
    assert close(pole["f_x"], 1.9133e9)


def test_impedance_at_x():
    # 500 ohm with 200 fF at 1 GHz: Y = 2 + j1.2566 mS, |Z| = 1 / 2.3620 mS = 423.4 ohm
    assert abs(lna.x_impedance(500.0, 200e-15, 1e9)) == pytest.approx(423.37, abs=0.01)
    assert lna.x_impedance(500.0, 200e-15, 0.0) == 500.0
    with pytest.raises(AnalysisError):
        lna.x_impedance(math.inf, 0.0, 1e9)


def test_output_resistance_of_the_boosted_stage():
    # half of gm1 boosted by 1 degenerates as the plain stage: (1 + (8.21m x 2 + 2.74m) x 40) / 1m + 40 = 1806.4
    assert close(lna.cg_output_resistance(GM1 / 2, GMB1, 1e-3, 40.0, boost=1.0), 1806.4)
    assert lna.cg_output_resistance(GM1, GMB1, 0.0, 40.0) == math.inf


def test_pole_at_x_is_the_same_in_any_order():
    forward = lna.pole_at_x(80e-15, gates(), wiring=10e-15, conductances={"load": LOAD})
    backward = lna.pole_at_x(80e-15, gates()[::-1], wiring=10e-15, conductances={"load": LOAD})
    assert close(forward["f_x"], backward["f_x"], rel=1e-12)


@pytest.mark.parametrize("gate", [
    {"name": "mp", "cgg": -40e-15},
    {"name": "mp", "cgg": 40e-15, "gain": 0.5},
    {"name": "mp", "cgg": 40e-15, "bottom": 0.05},
    {"name": "mp", "cgg": 40e-15, "mim": 0.0},
    {"name": "mp", "cgg": 40e-15, "cdd": 1e-15},
    {"name": "mp"},
    {"name": "m1_cdd", "cgg": 40e-15},
])
def test_pole_at_x_rejects_a_garbled_gate(gate):
    with pytest.raises(AnalysisError):
        lna.pole_at_x(80e-15, [gate], conductances={"load": LOAD})


def test_pole_at_x_needs_a_resistance_and_a_capacitance():
    with pytest.raises(AnalysisError):
        lna.pole_at_x(80e-15)
    with pytest.raises(AnalysisError):
        lna.pole_at_x(0.0, conductances={"load": LOAD})
    with pytest.raises(AnalysisError):
        lna.pole_at_x(80e-15, conductances={"load": math.nan})


# headroom

def input_path():
    # ss, -40 C, 1.14 V (design review finding 8): rfin 0.25 V, VDS,sat of M1 0.08 V, pmos diode load VSG 0.81 V
    return [("rfin", 0.25), ("m1", 0.08), ("load", 0.81)]


@pytest.mark.parametrize("reverse", [False, True])
def test_headroom_of_the_input_path(reverse):
    # 1.14 - (0.25 + 0.08 + 0.81) = 0 V, the load's VSG the largest drop, first or last
    stack = input_path()
    if reverse:
        stack.reverse()
    result = lna.headroom(stack, 1.14)
    assert result["margin"] == pytest.approx(0.0, abs=1e-12)
    assert result["limiting"] == "load"


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_headroom_over_paths(reverse):
    # the output stack: 1.14 - (0.25 + 0.2 + 0.34) = 0.35 V, so the input path sets the margin
    paths = [("input", input_path()), ("output", [("mp", 0.25), ("mn", 0.2), ("trim mirror", 0.34)])]
    if reverse:
        paths.reverse()
    result = lna.worst_headroom(dict(paths), 1.14)
    assert result["path"] == "input"
    assert result["limiting"] == "load"
    assert result["margin"] == pytest.approx(0.0, abs=1e-12)

    # at 1.2 V and tt the load's VSG is 0.726 V: 1.2 - 1.056 = 0.144 V
    assert lna.headroom([("rfin", 0.25), ("m1", 0.08), ("load", 0.726)], 1.2)["margin"] == pytest.approx(0.144)


@pytest.mark.parametrize("stack, supply", [
    ([], 1.14),
    ([("m1", -0.08)], 1.14),
    ([("m1", math.nan)], 1.14),
    ([("m1", 0.08), ("m1", 0.1)], 1.14),
    ([("m1",)], 1.14),
    ([("m1", 0.08)], 0.0),
])
def test_headroom_rejects_a_garbled_stack(stack, supply):
    with pytest.raises(AnalysisError):
        lna.headroom(stack, supply)


# gain

def test_s21_from_the_current_gain_chain():
    # input share 19.16 / (20 + 5 + 19.16) = 0.43388, X 8.66 mS x 500 ohm = 4.33, output 2000 / 2050 = 0.97561
    # S21 = 2 x 0.43388 x 4.33 x 0.97561 = 3.6657, 11.283 dB
    result = lna.s21_estimate(19.16e-3, 5e-3, 500.0, 8.66e-3, r_out=2000.0)
    assert close(result["input"].real, 0.43388)
    assert close(result["x"].real, 4.33)
    assert close(result["output"], 0.97561)
    assert result["s21_db"] == pytest.approx(11.283, abs=0.001)


def test_trim_steps():
    # square law (exponent 0.5): 1.6 -> 1.8 mA is 10 log(1.125) = 0.512 dB, 2.8 -> 3.0 mA 10 log(1.0714) = 0.300 dB
    assert lna.trim_step_db(1.6e-3, 1.8e-3, 0.5) == pytest.approx(0.5115, abs=1e-4)
    assert lna.trim_step_db(2.8e-3, 3.0e-3, 0.5) == pytest.approx(0.2996, abs=1e-4)

    # at one gm/Id (exponent 1) the first step is 1.023 dB, past the 1 dB limit
    assert lna.trim_step_db(1.6e-3, 1.8e-3, 1.0) == pytest.approx(1.0231, abs=1e-4)
    steps = [lna.trim_step_db((1.6 + 0.2 * code) * 1e-3, (1.8 + 0.2 * code) * 1e-3, 0.5) for code in range(7)]
    assert all(0.1 <= step <= 1.0 for step in steps)


def test_gain_outside_its_validity_raises():
    with pytest.raises(AnalysisError):
        lna.s21_estimate(19.16e-3, 5e-3, -500.0, 8.66e-3)
    with pytest.raises(AnalysisError):
        lna.s21_estimate(19.16e-3, 5e-3, 0.0, 8.66e-3)
    with pytest.raises(AnalysisError):
        lna.s21_estimate(0.0, 5e-3, 500.0, 8.66e-3)
    with pytest.raises(AnalysisError):
        lna.s21_estimate(19.16e-3, 5e-3, 500.0, 0.0)
    with pytest.raises(AnalysisError):
        lna.trim_step_db(0.0, 1.8e-3, 0.5)
    with pytest.raises(AnalysisError):
        lna.trim_step_db(1.6e-3, 1.8e-3, 1.5)
