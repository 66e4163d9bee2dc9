import dataclasses
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from bustle.analysis.corners import CORNERS
from bustle.bench import lna_trim_place as place
from bustle.bench.lna_trim_place import PlaceError
from bustle.params.lna import LNA

CASES = Path(__file__).resolve().parent / "cases" / "lna_trim_place"
STEP = place.STEP
WINDOW = 1e-6
TIME = np.arange(round(WINDOW / STEP) + 1) * STEP
FINAL = 100e-6
START = 50e-6
TAU = 100e-9

# damped ring of 20 MHz decaying at 1/(100 ns)
ALPHA = 1e7
OMEGA = 2 * math.pi * 20e6

# the real run: 1.2 us after each edge keeps the run near 15 s
SHORT_STEPS = 6000


def first_order(tau=TAU, start=START, final=FINAL):
    return final - (final - start) * np.exp(-TIME / tau)


def judged(current, final=FINAL):
    return place.edge_figures(TIME, current, 0.0, WINDOW, final)


# made-up edges

def test_first_order_step():
    figures = judged(first_order())

    # 50 uA exp(-t / 100 ns) falls to 1 % of 100 uA at 100 ns ln 50
    assert figures["settle_ns"] == pytest.approx(100 * math.log(50), abs=1e9 * STEP)
    assert figures["settle_fine_ns"] == pytest.approx(100 * math.log(500), abs=1e9 * STEP)
    assert figures["step_ua"] == pytest.approx(50)
    assert figures["overshoot_pct"] == 0
    assert figures["peaks_ua"] == [pytest.approx(50)]
    assert figures["worst_peak_ratio"] is None
    assert figures["passes"]


def test_settling_limit_at_the_tail():
    # settles at 200 ns ln 50 = 782 ns, inside the first 800 ns of the window, and at 220 ns ln 50 = 861 ns, past it
    inside = judged(first_order(tau=200e-9))
    past = judged(first_order(tau=220e-9))
    assert inside["settle_ns"] == pytest.approx(200 * math.log(50), abs=1e9 * STEP)
    assert inside["settled"] and inside["passes"]
    assert past["settle_ns"] == pytest.approx(220 * math.log(50), abs=1e9 * STEP)
    assert not past["settled"] and not past["passes"]


def test_record_that_never_settles():
    # 50 uA exp(-1 us / 2 us) is still 30 uA off at the end of the window
    figures = judged(first_order(tau=2e-6))
    assert figures["settle_ns"] is None
    assert not figures["settled"]
    assert not figures["passes"]


def damped(sign):
    return FINAL - sign * START * np.exp(-ALPHA * TIME) * np.cos(OMEGA * TIME)


@pytest.mark.parametrize("sign", [1, -1])
def test_damped_ring(sign):
    figures = judged(damped(sign))

    # the error 50 uA exp(-a t) cos(w t) peaks where tan(w t) = -a / w, first past the final value at
    # t1 = (pi - phi) / w, phi = atan(a / w), at exp(-a t1) cos(phi) of the step
    phi = math.atan(ALPHA / OMEGA)
    first_peak = math.exp(-ALPHA * (math.pi - phi) / OMEGA) * math.cos(phi)
    assert figures["step_ua"] == pytest.approx(sign * 50)
    assert figures["overshoot_pct"] == pytest.approx(100 * first_peak, rel=1e-3)

    # later peaks fall by exp(-a pi / w) = 0.779 a half period, so the first ratio is the worst
    assert figures["worst_peak_ratio"] == pytest.approx(first_peak, rel=1e-3)
    assert figures["peaks_ua"][2] / figures["peaks_ua"][1] == pytest.approx(math.exp(-ALPHA * math.pi / OMEGA),
                                                                           rel=1e-3)

    # the envelope enters the band at ln(50 uA / band) / a; the last peak outside it lies within half a period
    band = 0.01 * FINAL
    envelope = 1e9 * math.log(START / band) / ALPHA
    assert envelope - 1e9 * math.pi / OMEGA <= figures["settle_ns"] <= envelope + 1e9 * STEP
    assert figures["decays"] and figures["passes"]


def test_sustained_ring_inside_the_band_fails():
    # a ring of 0.5 % never grows past the band but never decays either
    current = first_order() + 0.5e-6 * np.sin(OMEGA * TIME)
    figures = judged(current)
    assert figures["settled"]
    assert place.excursions(current - FINAL, 0.1e-6)[-4:] == [pytest.approx(0.5e-6, rel=2e-2)] * 4
    assert figures["worst_peak_ratio"] > 1
    assert not figures["decays"]
    assert not figures["passes"]


def test_sustained_ring_outside_the_band_fails():
    figures = judged(first_order() + 5e-6 * np.sin(OMEGA * TIME))
    assert not figures["settled"]
    assert not figures["decays"]
    assert not figures["passes"]


def test_kick_against_the_step_is_no_overshoot():
    current = first_order()
    current[1:4] = START - 20e-6
    figures = judged(current)
    assert figures["overshoot_pct"] == 0
    assert figures["passes"]


def test_small_step_with_a_kick():
    # 20 nA down, a kick of -16 uA through the edge's first nanosecond, then 1.4 uA over the final value falling
    # with 2 ns; the overshoot is the 1.4 uA and the error leaves the 1 uA band at 1.2 ns + 2 ns ln 1.4 = 1.87 ns
    current = np.where(TIME > 1.1e-9, FINAL + 1.4e-6 * np.exp(-(TIME - 1.2e-9) / 2e-9), FINAL - 16e-6)
    current[0] = FINAL + 20e-9
    figures = judged(current)
    assert figures["step_ua"] == pytest.approx(-0.02)
    assert figures["overshoot_of_final_pct"] == pytest.approx(1.4)
    assert figures["overshoot_pct"] == pytest.approx(100 * 1.4 / 0.02)
    assert figures["settle_ns"] == pytest.approx(2.0)
    assert figures["worst_peak_ratio"] == pytest.approx(1.4 / 16)
    assert figures["passes"]


def test_edge_faults():
    with pytest.raises(PlaceError, match="not usable"):
        judged(first_order(), final=math.nan)
    with pytest.raises(PlaceError, match="not usable"):
        judged(first_order(), final=0.0)
    with pytest.raises(PlaceError, match="no step"):
        judged(np.full(len(TIME), FINAL))
    with pytest.raises(PlaceError, match="does not hold the window"):
        place.edge_figures(TIME, first_order(), 0.0, 2 * WINDOW, FINAL)


# records and files

def write_record(folder, current, steps):
    time = np.arange(place.record_steps(steps) + 1) * STEP
    lines = [" time            i(vstep)        v(out)          v(xdut.trim_gate)"]
    lines += [f" {moment:.8e}  {amps:.8e}  7.0e-01  5.0e-01 " for moment, amps in zip(time, current(time))]
    (folder / "tran.txt").write_text("\n".join(lines) + "\n")


def test_record_both_edges(tmp_path):
    steps = 3000
    first, second = place.edge_time(steps, 0), place.edge_time(steps, 1)

    def current(time):
        up = np.where(time > first, (FINAL - START) * (1 - np.exp(-(time - first) / TAU)), 0)
        down = np.where(time > second, (FINAL - START) * (1 - np.exp(-(time - second) / TAU)), 0)
        return START + up - down

    write_record(tmp_path, current, steps)
    (tmp_path / "settled.txt").write_text(f"state1 = {FINAL:.10e}\nstate0 = {START:.10e}\n")
    figures = place.record_figures(tmp_path, steps)

    # up: 50 uA to within 1 uA, 100 ns ln 50; back: 50 uA to within 0.5 uA, 100 ns ln 100, from 600 ns after
    # the first edge, where 50 exp(-6) uA of the rise is still to come
    assert figures["there"]["settle_ns"] == pytest.approx(100 * math.log(50), abs=1e9 * STEP)
    assert figures["back"]["settle_ns"] == pytest.approx(100 * math.log(100), abs=1e9 * STEP)
    assert figures["back"]["step_ua"] == pytest.approx(-50 * (1 - math.exp(-6)), rel=1e-6)
    assert figures["there"]["passes"] and figures["back"]["passes"]
    assert figures["there"]["gate_kick_mv"] == 0


def test_gate_kick():
    # the gate line jumps 16 mV at the edge and falls back with 300 ns; a dip before the edge is not counted
    voltage = 0.5 + np.where(TIME > 0.5e-6, 16e-3 * np.exp(-(TIME - 0.5e-6) / 300e-9), 0)
    voltage[10] = 0.4
    assert place.kick(TIME, voltage, 0.5e-6, WINDOW) == pytest.approx(16e-3, rel=1e-3)
    assert place.kick(TIME, -voltage, 0.5e-6, WINDOW) == pytest.approx(-16e-3, rel=1e-3)


def test_good_record():
    time, columns = place.read_record(CASES / "good.txt", 4)
    assert time == pytest.approx([0, 0.2e-9, 0.4e-9, 0.6e-9, 0.8e-9])
    assert list(columns) == list(place.COLUMNS)
    assert columns["i(vstep)"] == pytest.approx([5.3899585e-05] * 5)


@pytest.mark.parametrize("name, message", [
    ("header.txt", "header"),
    ("garbled.txt", "line 4: cannot read"),
    ("columns.txt", "line 4: cannot read"),
    ("nonfinite.txt", "line 4: .* not finite"),
    ("short.txt", "holds 3 samples, expected 5"),
    ("uneven.txt", "not on the 0.2 ns step"),
    ("empty.txt", "is empty"),
    ("missing.txt", "no missing.txt"),
])
def test_bad_record(name, message):
    with pytest.raises(PlaceError, match=message):
        place.read_record(CASES / name, 4)


def test_settled_currents():
    assert place.read_settled(CASES / "settled.txt") == {0: pytest.approx(5.38996e-05), 1: pytest.approx(2.42045e-04)}


@pytest.mark.parametrize("name, message", [
    ("settled_missing.txt", "lacks state0"),
    ("settled_garbled.txt", "line 2: cannot read"),
    ("settled_twice.txt", "state0 twice"),
    ("settled_extra.txt", "state2 as well"),
    ("empty.txt", "is empty"),
    ("missing.txt", "no missing.txt"),
])
def test_bad_settled(name, message):
    with pytest.raises(PlaceError, match=message):
        place.read_settled(CASES / name)


# noise shares

def test_noise_groups():
    roles = {"xcascode0_1": "output cascodes", "xmirror0_2": "units"}
    shares = {
        "n.xdut.xtrim.xcascode0_1.nsg13_lv_nmos": 4.0,
        "n.xdut.xtrim.xmirror0_2.nsg13_lv_nmos": 1.0,
        "n.xdut.xtrim_filter.nr1": 0.5,
        "n.xdut.xsource_diode.nsg13_lv_pmos": 9.0,
        "rsource": 7.0,
    }
    groups = place.group_shares(shares, roles)
    assert groups == {"xsource_diode": 9.0, "xtrim output cascodes": 4.0, "xtrim units": 1.0, "xtrim_filter": 0.5}
    assert list(groups)[0] == "xsource_diode"
    with pytest.raises(PlaceError, match="no known device"):
        place.group_shares({"n.xdut.xtrim.xother_0.nsg13_lv_nmos": 1.0}, roles)


def test_noise_factor_shares():
    roles = {"xcascode0_1": "output cascodes", "xmirror0_2": "units"}
    results = {
        "source_noise_v2_hz": 2.0,
        "output_noise_v2_hz": 3.0,
        "shares_v2_hz": {
            "n.xdut.xoutput.xtrim.xcascode0_1.nsg13_lv_nmos": 0.2,
            "n.xdut.xoutput.xtrim.xmirror0_2.nsg13_lv_nmos": 0.1,
            "n.xdut.xoutput.xtrim_filter.nr1": 0.02,
            "n.xdut.xm1.nsg13_lv_nmos": 2.68,
        },
    }
    shares = place.lna_noise_shares(results, roles)
    assert shares["noise_factor"] == pytest.approx(2.5)
    assert shares["mirror_share"] == pytest.approx(0.15)
    assert shares["filter_share"] == pytest.approx(0.01)
    assert list(shares["mirror_roles"]) == ["output cascodes", "units"]
    with pytest.raises(PlaceError, match="no share"):
        place.lna_noise_shares({**results, "shares_v2_hz": {"n.xdut.xm1.nsg13_lv_nmos": 1.0}}, roles)


# harness against the cell

def test_harness_matches_the_stage(tmp_path):
    paths, names, roles = place.netlists(tmp_path)
    assert names["filtered"].startswith("lna_trim_place_")
    assert set(roles.values()) >= {"units", "output cascodes", "switches", "amplifiers", "reference diode"}

    # a device sized apart from the stage, or one left out, must fail
    text = paths["filtered"].read_text()
    lna = paths["lna"].read_text()
    resized = text.replace("w='45u' l='0.2u'", "w='40u' l='0.2u'", 1)
    assert resized != text
    with pytest.raises(PlaceError, match="xsource_diode differs"):
        place.check_harness(resized, names["filtered"], lna, names["lna"])
    lines = text.splitlines()
    index = lines.index("xtrim_filter_cap")
    dropped = "\n".join(lines[:index] + lines[index + 4:])
    with pytest.raises(PlaceError, match="xtrim_filter_cap .* the harness lacks it"):
        place.check_harness(dropped, names["filtered"], lna, names["lna"])


def test_harness_follows_the_parameters(tmp_path):
    output = dataclasses.replace(LNA.output, source_w=400.0, filter_resistance=80e3)
    params = dataclasses.replace(LNA, output=output)
    paths, names, _ = place.netlists(tmp_path, params)
    assert names["filtered"] == place.harness_name(output)
    assert "w='50u' l='0.2u'" in paths["filtered"].read_text()


# real run

def test_code_step_settles_at_tt(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    paths, names, _ = place.netlists(tmp_path)
    figures = place.transient("code_step", tmp_path / "code_step", CORNERS["tt"], paths["filtered"],
                              names["filtered"], SHORT_STEPS)
    for edge in ("there", "back"):
        assert figures[edge]["passes"], figures[edge]

    # out = 4 iref (2 + code), so code 7 carries 9/2 of the current of code 0
    assert figures["there"]["final_ua"] / figures["back"]["final_ua"] == pytest.approx(4.5, rel=0.03)
