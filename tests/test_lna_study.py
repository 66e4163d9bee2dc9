import math
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from bustle.bench import lna as bench
from bustle.lna import study
from bustle.lna.study import StudyError

CASES = Path(__file__).resolve().parent / "cases" / "lna_study"
FREQ = np.logspace(8, 10, 201)


def uniform(s11, s21, s12, s22):
    s = np.empty((len(FREQ), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return s


# s-parameter figures

def test_pad_figures():
    freq, s = bench.read_touchstone(CASES / "pad_6db.s2p")
    figures = bench.s_figures(freq, s)
    assert freq[0] == pytest.approx(1e8) and freq[-1] == pytest.approx(1e10)
    assert figures["s21_1g_db"] == pytest.approx(20 * math.log10(0.5))
    assert figures["bw_3db_ghz"] is None
    assert figures["s11_max_db"] < -200

    # delta = -0.25, so K = (1 + 0.0625) / 0.5
    assert figures["k_min"] == pytest.approx(2.125)


def test_rc_lowpass_figures():
    freq, s = bench.read_touchstone(CASES / "rc_lowpass.s2p")
    figures = bench.s_figures(freq, s)
    capacitance = 3 / (2 * math.pi * 100 * 4e9)

    def s21(f):
        return 2 / (3 + 2j * math.pi * f * 100 * capacitance)

    def s11(f):
        y = 2j * math.pi * f * capacitance
        return 1 / (3 + 100 * y)

    assert figures["s21_1g_db"] == pytest.approx(20 * math.log10(abs(s21(1e9))), abs=1e-3)
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(abs(s11(0.2e9))), abs=1e-3)

    # the peak from 0.2 to 1 GHz is at 0.2 GHz, and 3 dB down 9 + x^2 = 10^0.3 (9 + x0^2)
    x0 = 2 * math.pi * 0.2e9 * 100 * capacitance
    edge = math.sqrt(10 ** 0.3 * (9 + x0 ** 2) - 9) / (2 * math.pi * 100 * capacitance)
    assert figures["bw_3db_ghz"] == pytest.approx(edge / 1e9, rel=2e-3)


def test_bandwidth_peak_below_1ghz():
    points = ([1e8, 10 ** 8.7, 1e9, 1e10], [8, 12, 11, 0])
    gain = np.interp(np.log(FREQ), np.log(points[0]), points[1])

    # 3 dB under the 12 dB peak at 0.5 GHz (a point of the sweep), not under the 11 dB at 1 GHz
    assert bench.bandwidth(FREQ, gain) == pytest.approx(10 ** (9 + 2 / 11), rel=1e-6)


def test_bandwidth_flat_band():
    gain = np.interp(np.log(FREQ), np.log([1e8, 2e9, 2e10]), [10, 10, -10])
    assert bench.bandwidth(FREQ, gain) == pytest.approx(2e9 * 10 ** 0.15, rel=1e-6)
    assert bench.bandwidth(FREQ, np.full(len(FREQ), 10.0)) == math.inf


def test_rollett():
    k, b1 = bench.rollett(uniform(0, 5, 0.1, 0)[:1])
    assert k[0] == pytest.approx(1.25)
    assert b1[0] == pytest.approx(0.75)

    # B1 negative: K of 0.381 is reported as 0
    s = uniform(0, 3, 0.2, 0.95)
    k, b1 = bench.rollett(s[:1])
    assert k[0] == pytest.approx((1 - 0.9025 + 0.36) / 1.2)
    assert b1[0] == pytest.approx(1 - 0.9025 - 0.36)
    assert bench.s_figures(FREQ, s)["k_min"] == 0


def test_sweep_must_cover_band():
    with pytest.raises(StudyError, match="does not cover"):
        bench.s_figures(FREQ[20:], uniform(0, 0.5, 0.5, 0)[20:])


def test_calibrate_ties_and_order():
    assert study.calibrate({3: 11.0, 0: 9.0, 7: 13.0, 5: 11.6}) == 5
    assert study.calibrate({4: 12.0, 2: 11.0}) == 2
    assert study.calibrate({2: 11.0, 4: 12.0}) == 2
    with pytest.raises(StudyError):
        study.calibrate({})


@pytest.mark.parametrize("text, message", [
    ("# GHz S RI R 50\n1 0 0 0.5 0 0.5 0\n2 0 0 0.5 0 0.5 0 0 0\n", "expected 9"),
    ("# GHz S RI R 50\n1 0 0 0.5 0 0.5 0 0 x\n2 0 0 0.5 0 0.5 0 0 0\n", "cannot read"),
    ("1 0 0 0.5 0 0.5 0 0 0\n2 0 0 0.5 0 0.5 0 0 0\n", "no option line"),
    ("# GHz S RI R 75\n1 0 0 0.5 0 0.5 0 0 0\n2 0 0 0.5 0 0.5 0 0 0\n", "reference"),
    ("# GHz S RI R 50\n2 0 0 0.5 0 0.5 0 0 0\n1 0 0 0.5 0 0.5 0 0 0\n", "do not rise"),
    ("# GHz S RI R 50\n1 0 0 nan 0 0.5 0 0 0\n2 0 0 0.5 0 0.5 0 0 0\n", "not finite"),
    ("", "no option line"),
])
def test_touchstone_garbled(tmp_path, text, message):
    path = tmp_path / "bad.s2p"
    path.write_text(text)
    with pytest.raises(StudyError, match=message):
        bench.read_touchstone(path)


def test_touchstone_missing(tmp_path):
    with pytest.raises(StudyError, match="no S-parameter file"):
        bench.read_touchstone(tmp_path / "absent.s2p")


# noise figure

def test_noise_figure_by_hand():
    # 4 k T0 Rs |2|^2 = 3.2031e-18 V^2/Hz, F = 1 + 1e-18 / 3.2031e-18 = 1.31220
    assert bench.noise_figure(1e-18, 2.0) == pytest.approx(1.1800, abs=1e-3)
    assert bench.noise_figure(0.0, 2.0) == 0.0
    with pytest.raises(StudyError):
        bench.noise_figure(-1e-18, 2.0)
    with pytest.raises(StudyError):
        bench.noise_figure(1e-18, 0.0)


def test_noise_results_from_files():
    result = bench.noise_results(CASES / "noise")
    assert result["nf_1g_db"] == pytest.approx(1.1800, abs=1e-3)
    assert result["shares_v2_hz"] == pytest.approx({"n.xdut.xrd.nr1": 6.4e-19, "n.xdut.xm1.nsg13_lv_nmos": 3.6e-19,
                                                    "r.xdut.xcfilter.r1": 0.0})
    assert list(bench.noise_budget(result["shares_v2_hz"])) == ["xrd", "xm1", "xcfilter"]


@pytest.mark.parametrize("name, old, new, message", [
    ("noise_spectrum.txt", "onoise_spectrum = 1.000000e-09\n", "", "lacks onoise_spectrum"),
    ("noise_spectrum.txt", "inoise_spectrum = 5.000000e-10", "inoise_spectrum = 4.000000e-10", "disagree"),
    ("noise_spectrum.txt", "onoise_n.xdut.xrd.nr1 = 8.000000e-10", "onoise_n.xdut.xrd.nr1 = 4.000000e-10",
     "shares sum"),
    ("gain.txt", "gain_im = 0.000000e+00", "gain_im = zero", "cannot read"),
    ("gain.txt", "gain_re = 2.000000e+00", "gain_re = nan", "not finite"),
])
def test_noise_results_garbled(tmp_path, name, old, new, message):
    shutil.copytree(CASES / "noise", tmp_path / "noise")
    path = tmp_path / "noise" / name
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(StudyError, match=message):
        bench.noise_results(tmp_path / "noise")


def test_noise_results_missing(tmp_path):
    shutil.copytree(CASES / "noise", tmp_path / "noise")
    (tmp_path / "noise" / "gain.txt").unlink()
    with pytest.raises(StudyError, match="no gain.txt"):
        bench.noise_results(tmp_path / "noise")


# two-tone

A1, A3, AMPLITUDE = 3.0, -2.0, 0.02


def record(extra=None, step=bench.STEP, stop=bench.SETTLE + 200e-9, noise=0.0):
    """Matched input x at the port, source 2x, output a1 x + a3 x^3 plus any extra tone."""
    time = np.arange(round(stop / step) + 1) * step
    low, high = bench.TONES
    x = AMPLITUDE * (np.cos(2 * np.pi * low * time) + np.cos(2 * np.pi * high * time))
    y = A1 * x + A3 * x ** 3
    if extra:
        frequency, amplitude = extra
        y = y + amplitude * np.cos(2 * np.pi * frequency * time)
    if noise:
        y = y + np.random.default_rng(7).normal(0, noise, len(time))
    return time, 2 * x, x, y


def ideal_iip3_dbm():
    amplitude = math.sqrt(4 * A1 / (3 * abs(A3)))
    return 10 * math.log10(amplitude ** 2 / (2 * bench.RS) / 1e-3)


def test_two_tone_cubic():
    result = bench.two_tone(*record())
    assert result["pin_dbm"] == pytest.approx(10 * math.log10(AMPLITUDE ** 2 / 100 / 1e-3), abs=1e-6)
    assert result["iip3_dbm"] == pytest.approx(ideal_iip3_dbm(), abs=0.2)
    assert result["floor_dbm"] < -150


@pytest.mark.parametrize("product", [970e6, 1030e6])
def test_two_tone_worse_product(product):
    # a spur in phase with one IM3 product triples it and lowers that side by 20 log10(3) / 2
    im3 = 0.75 * A3 * AMPLITUDE ** 3
    result = bench.two_tone(*record((product, 2 * im3)))
    assert result["worst_product_mhz"] == pytest.approx(product / 1e6)
    assert result["iip3_dbm"] == pytest.approx(ideal_iip3_dbm() - 10 * math.log10(3), abs=0.2)
    other = [side for side in result["sides"].values() if side["iip3_dbm"] != result["iip3_dbm"]]
    assert other[0]["iip3_dbm"] == pytest.approx(ideal_iip3_dbm(), abs=0.2)


def test_two_tone_not_coherent():
    with pytest.raises(StudyError, match="not coherent"):
        bench.two_tone(*record(step=1 / 64.001e9))
    time, source, port, output = record()
    time = time.copy()
    time[100] += 1e-13
    with pytest.raises(StudyError, match="fixed step"):
        bench.two_tone(time, source, port, output)
    with pytest.raises(StudyError, match="before the window"):
        bench.two_tone(*record(stop=250e-9))
    with pytest.raises(StudyError, match="not coherent"):
        bench.two_tone(*record(), periods=1)


def test_two_tone_times_of_8_digits():
    # wrdata prints 8 significant digits, which a 700 ns record at 31.25 ps must pass
    time, source, port, output = record()
    printed = np.array([float(f"{value:.7e}") for value in time])
    assert bench.two_tone(printed, source, port, output)["iip3_dbm"] == pytest.approx(ideal_iip3_dbm(), abs=0.2)
    printed[100] += 2e-7 * printed[-1]
    with pytest.raises(StudyError, match="fixed step"):
        bench.two_tone(printed, source, port, output)


def test_two_tone_im3_under_floor():
    with pytest.raises(StudyError, match="floor"):
        bench.two_tone(*record(noise=1e-3))


def test_record_garbled(tmp_path):
    path = tmp_path / "im3.txt"
    path.write_text("time v(source) v(port1) v(port2)\n0 0 0 0\n1e-12 0 0\n")
    with pytest.raises(StudyError):
        bench.read_record(path)
    path.write_text("time v(source) v(port1) v(port2)\n0 0 0 0\n1e-12 0 x 0\n")
    with pytest.raises(StudyError):
        bench.read_record(path)
    with pytest.raises(StudyError, match="no im3.txt"):
        bench.read_record(tmp_path / "absent" / "im3.txt")


# operating point

NETLIST = """
.SUBCKT trimmirror_n_test
+ iref gate out trim0 trim1 trim2 vdd vss
xcascode out go a vss
+ sg13_lv_nmos
+ w='1u' l='0.13u' ng='1' m='1'
xswitch a trim0 leg0 vss
+ sg13_lv_nmos
+ w='1u' l='0.13u' ng='1' m='1'
xdummy vss vss vss vss
+ sg13_lv_nmos
+ w='1u' l='0.13u' ng='1' m='1'
.ENDS
.SUBCKT lna_test
+ rfin rfout iref trim0 trim1 trim2 vdd vss
xm1 x bias rfin vss sg13_lv_nmos w='4u' l='0.13u' ng='2' m='1'
xmp rfout pg vdd vdd sg13_lv_pmos w='4u' l='0.13u' ng='2' m='1'
xmirror iref gate rfout trim0 trim1 trim2 vdd vss trimmirror_n_test
.ENDS
"""


def op_values():
    values = {"i(vdd)": -3e-3, "rfin": 0.25, "rfout": 0.6, "vdd": 1.2, "vss": 0.0, "xdut.x": 0.8,
              "xdut.xmirror.a": 0.3, "xdut.xmirror.leg0": 0.29}
    quantities = {
        "@n.xdut.xm1.nsg13_lv_nmos": (1e-3, 0.2),
        "@n.xdut.xmp.nsg13_lv_pmos": (2e-3, 0.25),
        "@n.xdut.xmirror.xcascode.nsg13_lv_nmos": (2e-3, 0.1),
        "@n.xdut.xmirror.xswitch.nsg13_lv_nmos": (2e-3, 0.3),
        "@n.xdut.xmirror.xdummy.nsg13_lv_nmos": (1e-12, 0.3),
    }
    for probe, (ids, vdss) in quantities.items():
        values[f"{probe}[ids]"], values[f"{probe}[vdss]"] = ids, vdss
    return values


def test_op_margins():
    mos = study.devices(study.subcircuits(NETLIST), "lna_test")
    assert {device["name"] for device in mos} == {"xdut.xm1", "xdut.xmp", "xdut.xmirror.xcascode",
                                                  "xdut.xmirror.xswitch", "xdut.xmirror.xdummy"}
    figures = study.op_results(op_values(), mos)

    # m1 0.55 - 0.2, pmos (1.2 - 0.6) - 0.25, cascode 0.3 - 0.1; the switch and the dummy are set apart
    assert figures["margin_min_v"] == pytest.approx(0.2)
    assert figures["margin_device"] == "xdut.xmirror.xcascode"
    assert figures["switch_device"] == "xdut.xmirror.xswitch"
    assert figures["devices_on"] == 3 and figures["devices_off"] == 1
    assert figures["idd_ma"] == pytest.approx(3.0)
    assert (figures["v_rfin"], figures["v_x"], figures["v_rfout"]) == (0.25, 0.8, 0.6)

    # a pmos whose drain sits above its source has a negative margin
    values = op_values()
    values["rfout"] = 1.25
    figures = study.op_results(values, mos)
    assert figures["margin_device"] == "xdut.xmp"
    assert figures["margin_min_v"] == pytest.approx(-0.05 - 0.25)


def test_op_missing_probe():
    mos = study.devices(study.subcircuits(NETLIST), "lna_test")
    values = op_values()
    del values["@n.xdut.xm1.nsg13_lv_nmos[vdss]"]
    with pytest.raises(StudyError, match="lacks"):
        study.op_results(values, mos)
    values = op_values()
    del values["xdut.x"]
    with pytest.raises(StudyError, match="xdut.x"):
        study.op_results(values, mos)


def test_netlist_without_devices():
    with pytest.raises(StudyError, match="no subcircuit"):
        study.devices(study.subcircuits(NETLIST), "lna_other")
    with pytest.raises(StudyError, match="no kit MOS"):
        study.devices(study.subcircuits(".SUBCKT empty a b\n.ENDS\n"), "empty")


def test_read_values_garbled(tmp_path):
    path = tmp_path / "op_code0.txt"
    path.write_text("rfin = 2.5e-01\nrfout 0.6\n")
    with pytest.raises(StudyError, match="line 2"):
        bench.read_values(path)
    path.write_text("rfin = 2.5e-01\nrfin = 2.5e-01\n")
    with pytest.raises(StudyError, match="twice"):
        bench.read_values(path)
    path.write_text("")
    with pytest.raises(StudyError, match="empty"):
        bench.read_values(path)


# decks and parameters

def test_decks_fill():
    for bench in ("sp", "noise", "im3", "op"):
        text = (study.BENCHES / f"lna_study_{bench}.sp").read_text()
        assert "num_threads=1" in text
        filled = study.fill(text, {"dut": "lna_x", "codes": "0 1", "step": "1e-12", "stop": "3e-7"})
        assert "xdut rfin rfout iref trim0 trim1 trim2 vdd vss lna_x" in filled
    noise = (study.BENCHES / "lna_study_noise.sp").read_text()
    assert noise.count("noisy=0") == 2
    with pytest.raises(StudyError, match="@dut@"):
        study.fill(text, {"codes": "0"})


@dataclass(frozen=True)
class Sizes:
    m1_w: float = 4.0
    m1_fingers: int = 8
    name: str = "a"


def test_override():
    params = study.override(Sizes(), ["m1_w=2", "m1_fingers=4"])
    assert params == Sizes(m1_w=2.0, m1_fingers=4)
    for pair in ("m2_w=1", "m1_w", "m1_fingers=2.5", "m1_w=wide"):
        with pytest.raises(StudyError):
            study.override(Sizes(), [pair])
