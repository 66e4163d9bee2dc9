import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from bustle.analysis import devices, lna
from bustle.analysis.corners import CORNERS
from bustle.bench import lna as bench
from bustle.bench import lna_spread
from bustle.bench.handcheck import kit, run_deck
from bustle.bench.lna import LnaBenchError
from bustle.lna import study
from bustle.params.lna import LNA

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "lna_benches"
NETLIST = ROOT / "build" / "netlist" / f"{LNA.name}.spice"
CODE = 3
S11_FREQ = 0.2e9

FREQ = np.logspace(8, 10, 41)
FIGURE = re.compile(r"(\w+) = (\S+)$")


def figures(lines):
    """Name and value of every 'name = number' line, a name given twice keeping each value."""
    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            found.setdefault(match[1], []).append(float(match[2]))
    return found


# runs at tt: the sp bench, the ac deck and the kit tables, two at a time

@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is absent, run make netlists first")
    folder = tmp_path_factory.mktemp("lna_benches")
    header = study.header(CORNERS["tt"], CODE, NETLIST)
    sp_deck = (ROOT / "benches" / "lna_sp.sp").read_text()
    sp_deck = sp_deck.replace(".include benches/calibrate.inc", f".include {ROOT / 'benches' / 'calibrate.inc'}")
    for name in ("sp", "ac", "tables"):
        (folder / name).mkdir()

    jobs = [lambda: run_deck(folder / "sp", sp_deck, header),
            lambda: run_deck(folder / "ac", (CASES / "lna_ac.sp").read_text(), header),
            lambda: devices.generate(folder / "tables", corners=("tt",), lengths=(0.13,), workers=1)]
    with ThreadPoolExecutor(2) as pool:
        for job in [pool.submit(job) for job in jobs]:
            job.result()
    return SimpleNamespace(sp=folder / "sp", op=bench.read_values(folder / "ac" / "op.txt"),
                           ac=bench.read_values(folder / "ac" / "ac.txt"),
                           table=devices.load("tt", folder / "tables"))


def quantity(op, device, name):
    return op[f"@n.xdut.{device}[{name}]"]


def table_device(simulated, device, polarity, width):
    density = abs(quantity(simulated.op, device, "ids")) / width * 1e6
    return lna.device(simulated.table.at(polarity, 0.13, density), width)


def hand(simulated, frequency, scale=1.0):
    """Pole at X and input admittance from M1's operating point and the kit tables; scale multiplies M1's
    admittance."""
    op = simulated.op
    m1 = "xm1.nsg13_lv_nmos"
    gm1, gmb1, gds1 = (quantity(op, m1, name) for name in ("gm", "gmb", "gds"))
    m1_table = table_device(simulated, m1, "n", LNA.m1_w)
    output = table_device(simulated, "xoutput.xdevice.nsg13_lv_nmos", "n", LNA.output.device_w)
    cs_n = table_device(simulated, "xcs_n.nsg13_lv_nmos", "n", LNA.cs_n_w)
    cs_p = table_device(simulated, "xcs_p.nsg13_lv_pmos", "p", LNA.cs_p_w)

    # rfout: the port and every drain on it
    drains = ["xoutput.xdevice.nsg13_lv_nmos", "xoutput.xsource.nsg13_lv_pmos", "xcs_n.nsg13_lv_nmos",
              "xcs_p.nsg13_lv_pmos"]
    g_out = 1 / bench.RS + sum(quantity(op, device, "gds") for device in drains)
    gm_out = quantity(op, "xoutput.xdevice.nsg13_lv_nmos", "gm")

    # pole at X, with the output gate's Miller gain into rfout
    source = 1 / (1 / LNA.source_resistance + 1 / bench.RS)
    gate = {"name": "output", "cgg": output["cgg"], "cgd": output["cgd"], "gain": gm_out / g_out,
            "mim": LNA.output.coupling_capacitance}
    pole = lna.pole_at_x(m1_table["cdd"], [gate], conductances={"load": 1 / LNA.load_resistance},
                         m1_output_resistance=lna.cg_output_resistance(gm1, gmb1, gds1, source))

    # rfin: M1's source, RS, and the CS gates behind their coupling capacitors with Miller
    z_x = lna.x_impedance(LNA.load_resistance, pole["c_x"], frequency)
    y_m1 = lna.cg_admittance(gm1, gmb1, gds1, z_x)
    gain = (quantity(op, "xcs_n.nsg13_lv_nmos", "gm") + quantity(op, "xcs_p.nsg13_lv_pmos", "gm")
            + gm_out * abs(lna.x_gain(y_m1, z_x))) / g_out

    def coupled(device):
        behind = device["cgg"] + device["cgd"] * gain
        return behind * LNA.cs_coupling_capacitance / (behind + LNA.cs_coupling_capacitance)

    # the source junction is taken as the drain's, cdd less cgd, because the device is symmetric
    c_in = lna.input_capacitance(m1_table["cgg"] - m1_table["cgd"], m1_table["cdd"] - m1_table["cgd"],
                                 others={"cs_n": coupled(cs_n), "cs_p": coupled(cs_p)})
    y_in = scale * y_m1 + lna.shunt_admittance(LNA.source_resistance, c_in["total"], frequency)
    return pole, y_in


# second methods

def test_s21_from_sp_matches_an_ac_run(simulated):
    freq, s = bench.read_touchstone(simulated.sp / f"sp_code{CODE}.s2p")
    from_sp = float(bench.db(bench.at(freq, s[:, 1, 0], bench.FREQ)))
    from_ac = 20 * math.log10(abs(complex(simulated.ac["s21_re"], simulated.ac["s21_im"])))
    assert abs(from_sp - from_ac) < 0.1, \
        f"S21 at 1 GHz, code {CODE}: {from_sp:.3f} dB from .sp, {from_ac:.3f} dB from .ac"


def test_s11_against_the_hand_admittance(simulated):
    freq, s = bench.read_touchstone(simulated.sp / f"sp_code{CODE}.s2p")
    simulated_db = float(bench.db(bench.at(freq, s[:, 0, 0], S11_FREQ)))
    hand_db = lna.s11_db(hand(simulated, S11_FREQ)[1])
    assert abs(hand_db - simulated_db) < 1.0, f"S11 at 0.2 GHz: hand {hand_db:.2f} dB, .sp {simulated_db:.2f} dB"

    # the comparison must see a factor of 2 in M1's conductance
    doubled_db = lna.s11_db(hand(simulated, S11_FREQ, scale=2.0)[1])
    assert abs(doubled_db - simulated_db) > 1.0, f"S11 with M1 doubled: {doubled_db:.2f} dB"


def test_bandwidth_against_the_pole_at_x(simulated):
    sp_figures = bench.s_figures(*bench.read_touchstone(simulated.sp / f"sp_code{CODE}.s2p"))
    assert sp_figures["bw_3db_ghz"] is not None
    f_x = hand(simulated, S11_FREQ)[0]["f_x"] / 1e9
    assert 0.75 < f_x / sp_figures["bw_3db_ghz"] < 1.25, \
        f"pole at X {f_x:.3f} GHz by hand, 3 dB bandwidth {sp_figures['bw_3db_ghz']:.3f} GHz"


def test_post_sp_on_the_bench_run(simulated):
    lines = bench.post_sp(simulated.sp)
    found = figures(lines)
    code = bench.read_code(simulated.sp)
    by_code = bench.s_figures(*bench.read_touchstone(simulated.sp / f"sp_code{code}.s2p"))
    assert found["s21_1g_db"] == [pytest.approx(by_code["s21_1g_db"], abs=1e-4)]
    assert 0 <= found["k_min_code"][0] <= 7


@pytest.mark.parametrize("name, k_min", [("amplifier.s2p", 1.292), ("unstable.s2p", 0.0), ("edge.s2p", 0.0)])
def test_k_min_of_a_known_two_port(name, k_min):
    freq, s = bench.read_touchstone(CASES / name)
    result = bench.s_figures(freq, s)
    assert result["k_min"] == pytest.approx(k_min, abs=1e-9)
    assert result["k_min_ghz"] == pytest.approx(1.0)


def test_b1_decides_where_k_alone_passes():
    freq, s = bench.read_touchstone(CASES / "unstable.s2p")
    k, b1 = bench.rollett(s)
    assert k[1] == pytest.approx(2.125) and b1[1] == pytest.approx(-15)
    freq, s = bench.read_touchstone(CASES / "edge.s2p")
    k, b1 = bench.rollett(s)
    assert k[1] == pytest.approx(1.0) and b1[1] == 0


# made-up run folders

def write_s2p(path, s):
    lines = ["!2-port S-parameter file", "# Hz S RI R 50",
             "!freq ReS11 ImS11 ReS21 ImS21 ReS12 ImS12 ReS22 ImS22"]
    for frequency, matrix in zip(FREQ, s):
        values = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
        lines.append(" ".join([f"{frequency:e}"] + [f"{part:e}" for value in values
                                                     for part in (value.real, value.imag)]))
    path.write_text("\n".join(lines) + "\n")


def one_pole(code, s12):
    """A stage of 10 + 0.3 code dB with a pole at 2.5 GHz, S11 0.1, S22 0.2."""
    s = np.empty((len(FREQ), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 1], s[:, 0, 1] = 0.1, 0.2, s12
    s[:, 1, 0] = -10 ** ((10 + 0.3 * code) / 20) / (1 + 1j * FREQ / 2.5e9)
    return s


def rollett_by_hand(s):
    s11, s21, s12, s22 = s[0, 0], s[1, 0], s[0, 1], s[1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def sp_folder(folder, worst, cal_code="2"):
    folder.mkdir(exist_ok=True)
    (folder / "cal_code.txt").write_text(f"{cal_code}\n")
    for code in range(8):
        write_s2p(folder / f"sp_code{code}.s2p", one_pole(code, 0.05 if code == worst else 0.02))
    return folder


@pytest.mark.parametrize("worst", [1, 6])
def test_post_sp(tmp_path, worst):
    lines = bench.post_sp(sp_folder(tmp_path, worst))
    found = figures(lines)
    assert list(found) == ["s21_1g_db", "bw_3db_ghz", "s11_max_db", "s22_1g_db", "k_min", "k_min_code"]

    # code 2 is the calibrated one; its gain is 10.6 dB less the pole's 10 log(1.16) at 1 GHz
    assert found["s21_1g_db"] == [pytest.approx(10.6 - 10 * math.log10(1.16), abs=1e-4)]
    assert found["s11_max_db"] == [pytest.approx(-20.0, abs=1e-4)]
    assert found["s22_1g_db"] == [pytest.approx(20 * math.log10(0.2), abs=1e-4)]

    # peak at 0.2 GHz, so 3 dB below it is 2.5 GHz times sqrt(10^0.3 (1 + 0.08^2) - 1)
    assert found["bw_3db_ghz"] == [pytest.approx(2.5 * math.sqrt(10 ** 0.3 * 1.0064 - 1), rel=2e-3)]

    # |S21| falls with frequency, so the least K is at the sweep's first point
    assert found["k_min"] == [pytest.approx(rollett_by_hand(one_pole(worst, 0.05)[0]), rel=1e-5)]
    assert found["k_min_code"] == [worst]
    assert f"least Rollett factor at code {worst}, 0.1 GHz" in lines
    assert len([line for line in lines if line.startswith("code ")]) == 8


@pytest.mark.parametrize("text", ["8", "three", "", "2 3", "2.5"])
def test_post_sp_refuses_the_calibrated_code(tmp_path, text, capsys):
    folder = sp_folder(tmp_path, 1, cal_code=text)
    with pytest.raises(LnaBenchError, match="cal_code.txt holds"):
        bench.post_sp(folder)
    assert bench.main(["sp", str(folder)]) == 1
    assert "cal_code.txt holds" in capsys.readouterr().err


def test_post_sp_refuses_a_missing_code(tmp_path, capsys):
    folder = sp_folder(tmp_path, 1)
    (folder / "sp_code5.s2p").unlink()
    with pytest.raises(LnaBenchError, match="no S-parameter file .*sp_code5.s2p"):
        bench.post_sp(folder)
    assert bench.main(["sp", str(folder)]) == 1
    (folder / "cal_code.txt").unlink()
    assert bench.main(["sp", str(folder)]) == 1
    assert "no cal_code.txt" in capsys.readouterr().err


@pytest.mark.parametrize("first, second", [(1.5, 1.2), (1.2, 1.5)])
def test_worst_stability_in_either_order(first, second):
    by_code = {3: {"k_min": first, "k_min_ghz": 3.0}, 6: {"k_min": second, "k_min_ghz": 6.0}}
    code = 3 if first < second else 6
    assert bench.worst_stability(by_code) == (min(first, second), code, float(code))
    assert bench.worst_stability(dict(reversed(by_code.items()))) == (min(first, second), code, float(code))


def test_worst_stability_tie_goes_to_the_lower_code():
    by_code = {6: {"k_min": 1.3, "k_min_ghz": 6.0}, 2: {"k_min": 1.3, "k_min_ghz": 2.0}}
    assert bench.worst_stability(by_code) == (1.3, 2, 2.0)
    with pytest.raises(LnaBenchError, match="no code"):
        bench.worst_stability({})


# trim

STEPS = [0.12, 0.28, 0.25, 0.25, 0.25, 0.25, 0.22]


def gains_text(steps):
    gains = np.concatenate([[10.0], 10.0 + np.cumsum(steps)])
    return "# code, S21 at 1 GHz (dB)\n" + "".join(f"{code} {gain:g}\n" for code, gain in enumerate(gains))


@pytest.mark.parametrize("steps", [STEPS, STEPS[::-1]], ids=["least_first", "least_last"])
def test_post_trim(tmp_path, steps):
    (tmp_path / "gains.txt").write_text(gains_text(steps))
    found = figures(bench.post_trim(tmp_path))
    assert list(found) == [f"gain_code{code}_db" for code in range(8)] + ["step_min_db", "step_max_db"]
    assert found["gain_code0_db"] == [10.0]
    assert found["gain_code7_db"] == [pytest.approx(10.0 + sum(steps))]
    assert found["step_min_db"] == [pytest.approx(0.12)]
    assert found["step_max_db"] == [pytest.approx(0.28)]


def test_trim_figures_needs_every_code():
    gains = {code: 10.0 + 0.2 * code for code in range(8) if code != 4}
    with pytest.raises(LnaBenchError, match="no gain for code 4"):
        bench.trim_figures(gains)


@pytest.mark.parametrize("text, message", [
    ("0 10.0\n1 10.2\n2 10.4 dB\n", "gains.txt: line 3: cannot read"),
    ("0 10.0\n1 10.2\n", "gains.txt: no gain for code 2"),
    ("0 10.0\n1 nan\n", "gains.txt: line 2: gain of code 1 is not finite"),
])
def test_post_trim_refuses_a_garbled_table(tmp_path, text, message, capsys):
    (tmp_path / "gains.txt").write_text(text)
    with pytest.raises(LnaBenchError, match=re.escape(message)):
        bench.post_trim(tmp_path)
    assert bench.main(["trim", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def test_post_trim_without_a_table(tmp_path):
    assert bench.main(["trim", str(tmp_path)]) == 1
    assert bench.main(["trim", str(tmp_path), "extra"]) == 2


# operating point

def op_values(code, fixed=0.11):
    """What print all writes for the made-up LNA at a code; fixed is the fixed unit's drain (V)."""
    on = code & 1
    probes = {
        "xm1.nsg13_lv_nmos": (1.3e-3, 0.174),
        "xsource.nsg13_lv_pmos": (-2e-3, -0.2),
        "xtrim.xdiode.nsg13_lv_nmos": (5e-6, 0.1),
        "xtrim.xunit_fixed.nsg13_lv_nmos": (1e-5, 0.05),
        "xtrim.xswitch_fixed.nsg13_lv_nmos": (1e-5, 0.03),
        "xtrim.xunit0.nsg13_lv_nmos": (1e-5 if on else 1e-12, 0.05),
        "xtrim.xswitch0.nsg13_lv_nmos": (1e-5 if on else 1e-12, 0.03),
    }
    values = {"vdd#branch": -1e-3 * (4 + 0.1 * code), "rfin": 0.24, "rfout": 0.58, "iref": 0.6, "vdd": 1.2,
              "vss": 0.0, "trim0": 1.2 * on, "xdut.x": 0.57, "xdut.source_diode": 0.7, "xdut.xtrim.fixed": fixed,
              "xdut.xtrim.leg0": 0.3}
    for device, (ids, vdss) in probes.items():
        values[f"@n.xdut.{device}[ids]"] = ids
        values[f"@n.xdut.{device}[vdss]"] = vdss
    return values


def op_folder(folder, worst):
    (folder / "cal_code.txt").write_text("2\n")
    (folder / "cells.spice").write_text((CASES / "cells.spice").read_text().replace("@TOP@", LNA.name))
    for code in range(8):
        values = op_values(code, 0.09 if code == worst else 0.11)
        (folder / f"op_code{code}.txt").write_text("".join(f"{name} = {value:.10e}\n"
                                                           for name, value in values.items()))
    return folder


@pytest.mark.parametrize("worst", [1, 6])
def test_post_op(tmp_path, worst):
    lines = bench.post_op(op_folder(tmp_path, worst))
    found = figures(lines)
    assert found["idd_ma"] == [pytest.approx(4.2), pytest.approx(4.7)]
    assert found["margin_min_mv"] == [pytest.approx(40.0)]
    assert lines[2] == "supply current 4.200 mA at the calibrated code 2, 4.700 mA at code 7"
    for code in range(8):
        margin = 40.0 if code == worst else 60.0
        on, off = (5, 0) if code & 1 else (4, 2)
        assert lines[4 + code] == (f"code {code}: {margin:.1f} mV over VDS,sat at xdut.xtrim.xunit_fixed, "
                                   f"{on} devices on, {off} off")


@pytest.mark.parametrize("fixed, least", [(0.25, "xdut.xm1"), (0.11, "xdut.xtrim.xunit_fixed")])
@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_op_figures_least_margin_in_either_order(fixed, least, order):
    text = (CASES / "cells.spice").read_text().replace("@TOP@", LNA.name)
    mos = bench.devices(bench.subcircuits(text), LNA.name)[::order]
    result = bench.op_figures(op_values(7, fixed), mos)
    assert result["margin_device"] == least
    assert result["margin_min_mv"] == pytest.approx(156.0 if least == "xdut.xm1" else 60.0)
    assert result["devices_on"] == 5 and result["devices_off"] == 0
    assert result["switch_device"] == "xdut.xtrim.xswitch0"
    assert result["switch_margin_min_mv"] == pytest.approx(370.0)
    assert result["idd_ma"] == pytest.approx(4.7)


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"(?m)^@n\.xdut\.xm1\.nsg13_lv_nmos\[vdss\] = .*\n", "", text),
     "op lacks @n.xdut.xm1.nsg13_lv_nmos[vdss]"),
    (lambda text: re.sub(r"(?m)^vdd#branch = .*\n", "", text), "op lacks the supply current"),
    (lambda text: re.sub(r"(?m)^xdut\.x = .*\n", "", text), "op lacks the voltage of xdut.x"),
    (lambda text: text.replace("rfin = ", "rfin = x"), "op_code5.txt line"),
    (lambda text: text + "rfin = 0.3\n", "op_code5.txt holds rfin twice"),
])
def test_post_op_refuses_a_garbled_file(tmp_path, edit, message, capsys):
    folder = op_folder(tmp_path, 1)
    path = folder / "op_code5.txt"
    path.write_text(edit(path.read_text()))
    with pytest.raises(LnaBenchError, match=re.escape(message)):
        bench.post_op(folder)
    assert bench.main(["op", str(folder)]) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("name", ["op_code7.txt", "cells.spice", "cal_code.txt"])
def test_post_op_refuses_a_missing_file(tmp_path, name):
    folder = op_folder(tmp_path, 1)
    (folder / name).unlink()
    with pytest.raises(LnaBenchError, match=f"no {name}"):
        bench.post_op(folder)
    assert bench.main(["op", str(folder)]) == 1


def test_post_needs_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main(["op"]) == 2
    assert bench.main(["gain", "."]) == 2


# corner spread

def signoff_header():
    """A header of the shape signoff writes for tt, on the kit's own model folder."""
    return (CASES / "header.spice").read_text().replace("@MODELS@", str(kit() / "models"))


def kit_sections(library):
    text = (kit() / "models" / library).read_text()
    return {match.lower() for match in re.findall(r"(?mi)^\.lib\s+(\S+)", text)}


def test_corner_header_for_every_corner():
    header = signoff_header()
    models = kit() / "models"
    table = lna_spread.corners()
    assert [corner["name"] for corner in table] == ["tt", "ss_hot", "ff_cold"]
    for corner in table:
        process = corner["process"]
        sections = [("cornerMOSlv.lib", f"mos_{process}"), ("cornerMOShv.lib", f"mos_{process}"),
                    ("cornerRES.lib", f"res_{corner['res']}"), ("cornerCAP.lib", f"cap_{corner['cap']}"),
                    ("cornerHBT.lib", f"hbt_{corner['hbt']}"), ("cornerDIO.lib", f"dio_{process}")]
        expected = [f".lib {models / library} {section}" for library, section in sections]
        expected += [f".include {models / 'sg13g2_bondpad.lib'}", ".option seed=1", f".temp {corner['temp']}",
                     f".param vdd={corner['vdd']}"]
        lines = [line.rstrip() for line in lna_spread.corner_header(header, corner).splitlines()]
        assert lines == expected

        # every section named must be one the kit's library holds
        for line in lines[:6]:
            _, path, section = line.split()
            assert section in kit_sections(Path(path).name), f"{corner['name']}: {line}"


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"(?m)^.*cornerMOSlv.*\n", "", text), "0 lines of cornerMOSlv.lib"),
    (lambda text: text + ".temp 85\n", r"2 lines matching \.temp"),
    (lambda text: re.sub(r"(?m)^\.param vdd.*\n", "", text), r"0 lines matching \.param\s+vdd"),
])
def test_corner_header_refuses(edit, message):
    header = edit(signoff_header())
    with pytest.raises(LnaBenchError, match=re.escape(message)):
        lna_spread.corner_header(header, lna_spread.corners()[0])


@pytest.mark.parametrize("gains", [(11.2, 11.5, 11.9), (11.9, 11.5, 11.2)], ids=["rising", "falling"])
def test_spread_is_greatest_less_least(tmp_path, monkeypatch, gains):
    table = lna_spread.corners()
    by_corner = {corner["name"]: (index + 2, gain) for index, (corner, gain) in enumerate(zip(table, gains))}
    decks = {}

    def run(folder, text):
        decks[folder.name] = text
        return by_corner[folder.name]

    monkeypatch.setattr(lna_spread, "run", run)
    lines = lna_spread.spread(signoff_header(), "cells.spice", tmp_path, table)
    assert lines[0] == "gain_spread_db = 0.7"
    assert lines[1:] == [f"{name}: code {code}, S21 {gain:.3f} dB" for name, (code, gain) in by_corner.items()]
    for corner in table:
        assert f"cornerMOSlv.lib mos_{corner['process']}\n" in decks[corner["name"]]
        assert f"\n.temp {corner['temp']}\n" in decks[corner["name"]]


# committed files

def test_probe_file_is_up_to_date():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is absent, run make netlists first")
    assert (ROOT / "benches" / "lna_op_probes.inc").read_text() == bench.probe_file(NETLIST), \
        "benches/lna_op_probes.inc is stale, rerun python -m bustle.bench.lna probes"


@pytest.mark.parametrize("name", ["lna_sp.sp", "lna_trim.sp", "lna_op.sp"])
def test_decks_instantiate_the_lna(name):
    lines = [line.split() for line in (ROOT / "benches" / name).read_text().splitlines()]
    assert [words[-1] for words in lines if words and words[0].lower().startswith("x")] == [LNA.name]
