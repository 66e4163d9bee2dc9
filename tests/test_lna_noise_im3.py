import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from bustle.analysis import devices, lna
from bustle.analysis.corners import CORNERS, Corner
from bustle.bench import lna as bench
from bustle.bench.handcheck import run_deck
from bustle.bench.lna import LnaBenchError
from bustle.lna import study
from bustle.lna.parts import resistor_length
from bustle.params.lna import LNA

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "lna_noise_im3"
NETLIST = ROOT / "build" / "netlist" / f"{LNA.name}.spice"
INCLUDE = ".include benches/calibrate.inc"

PAD = "pad_6db"
PAD_DB = 6.0
PAD_TEMPERATURES = (27.0, 85.0)
# the bench's level with 5 dB below it, and with 5 dB above it
LEVELS = (-35, -30, -25)
PAIRS = [(-35, -30), (-30, -25)]
TT = CORNERS["tt"]


def swap(text, old, new):
    """text with the one occurrence of old replaced; a deck that lacks it, or holds it twice, fails."""
    if text.count(old) != 1:
        raise AssertionError(f"expected {old!r} once in the deck, found it {text.count(old)} times")
    return text.replace(old, new)


def deck(path, cell=LNA.name, tone_dbm=None):
    text = swap(Path(path).read_text(), INCLUDE, f".include {ROOT / 'benches' / 'calibrate.inc'}")
    text = swap(text, f"vss {LNA.name}\n", f"vss {cell}\n")
    if tone_dbm is not None:
        text = swap(text, ".param tone_dbm=-30\n", f".param tone_dbm={tone_dbm}\n")
    return text


def pad_netlist():
    """A matched pi pad of rppd on the LNA's ports; iref goes to ground through 2 kOhm, the rest is left open."""
    ratio = 10 ** (PAD_DB / 20)
    shunt = bench.RS * (ratio + 1) / (ratio - 1)
    series = bench.RS * (ratio ** 2 - 1) / (2 * ratio)

    def resistor(name, plus, minus, value, width):
        return f"x{name} {plus} {minus} vss rppd w={width}u l={resistor_length('rppd', value, width)}u m=1"

    return "\n".join([
        f".subckt {PAD} rfin rfout iref trim0 trim1 trim2 vdd vss",
        resistor("shunt_in", "rfin", "vss", shunt, 10.0),
        resistor("series", "rfin", "rfout", series, 10.0),
        resistor("shunt_out", "rfout", "vss", shunt, 10.0),
        resistor("iref", "iref", "vss", 2e3, 0.5),
        ".ends",
        "",
    ])


# runs: the three transients first, the short runs behind them on the fourth worker

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is absent, run make netlists first")
    folder = tmp_path_factory.mktemp("lna_noise_im3")
    (folder / "pad.spice").write_text(pad_netlist())

    def run(name, text, corner, netlist=NETLIST):
        (folder / name).mkdir()
        run_deck(folder / name, text, study.header(corner, 0, netlist))
        return folder / name

    noise_deck = ROOT / "benches" / "lna_noise.sp"
    jobs = {("im3", level): (run, f"im3_{-level}dbm", deck(ROOT / "benches" / "lna_im3.sp", tone_dbm=level), TT)
            for level in LEVELS}
    for temperature in PAD_TEMPERATURES:
        corner = Corner("tt", "typ", temperature, TT.vdd)
        jobs[("pad", temperature)] = (run, f"pad_{temperature:g}c", deck(noise_deck, PAD), corner,
                                      folder / "pad.spice")
    jobs["noise"] = (run, "noise", deck(noise_deck), TT)
    jobs["op"] = (run, "op", deck(CASES / "lna_op.sp"), TT)
    jobs["tables"] = (lambda: devices.generate(folder / "tables", corners=("tt",), lengths=(0.13, 0.2),
                                               workers=1),)

    with ThreadPoolExecutor(4) as pool:
        futures = {key: pool.submit(*job) for key, job in jobs.items()}
        yield SimpleNamespace(get=lambda key: futures[key].result(), folder=folder)


def gain_of(folder):
    values = bench.read_values(folder / "gain.txt")
    return complex(values["gain_re"], values["gain_im"])


# matched pad: its noise figure is its loss at its temperature

@pytest.mark.parametrize("temperature", PAD_TEMPERATURES)
def test_pad_noise_figure_is_its_loss(runs, temperature):
    folder = runs.get(("pad", temperature))
    result = bench.noise_results(folder)
    gain = gain_of(folder)
    loss = 1 / abs(2 * gain) ** 2
    kelvin = temperature + 273.15
    expected = 10 * math.log10(1 + (loss - 1) * kelvin / bench.T0)
    assert abs(10 * math.log10(loss) - PAD_DB) < 0.3, f"pad loss {10 * math.log10(loss):.3f} dB"

    # the ports are noiseless, so every share is the pad's own
    assert result["shares_v2_hz"] and all(name.startswith("n.xdut.") for name in result["shares_v2_hz"])
    assert abs(result["nf_1g_db"] - expected) < 0.05, \
        f"{temperature:g} C: NF {result['nf_1g_db']:.4f} dB, 1 + (L - 1) T / T0 gives {expected:.4f} dB"

    # the pad is matched, so the load's EMF 4 k T 50 reaches port2 halved
    output, source = result["output_noise_v2_hz"], result["source_noise_v2_hz"]
    load = 4 * bench.BOLTZMANN * kelvin * bench.RL * 0.5 ** 2
    misses = {"termination counted": 10 * math.log10((output + load + source) / source),
              "source at the circuit temperature": bench.noise_figure(output, gain, temperature=kelvin)}
    for name, value in misses.items():
        assert abs(value - expected) > 0.05, f"{temperature:g} C, {name}: {value:.4f} dB against {expected:.4f} dB"


# LNA against the hand noise factor

def hand_terms(op, table, m1_scale=1.0):
    """Noise factor terms of cancelling_noise at 1 GHz from the op's gm, gmb, gds and the tables' gamma and
    capacitances at each device's current density."""
    frequency, kelvin = bench.FREQ, TT.temperature + 273.15
    m1, output, source, cs_n, cs_p = ("xm1.nsg13_lv_nmos", "xoutput.xdevice.nsg13_lv_nmos",
                                      "xoutput.xsource.nsg13_lv_pmos", "xcs_n.nsg13_lv_nmos",
                                      "xcs_p.nsg13_lv_pmos")

    def quantity(device, name):
        return abs(op[f"@n.xdut.{device}[{name}]"])

    def entry(device, polarity, width, length=0.13):
        return lna.device(table.at(polarity, length, quantity(device, "ids") / width * 1e6), width)

    gm1, gmb1, gds1 = (quantity(m1, name) for name in ("gm", "gmb", "gds"))
    gm_out, gm_n, gm_p, gm_source = (quantity(device, "gm") for device in (output, cs_n, cs_p, source))
    m1_table = entry(m1, "n", LNA.m1_w)
    out_table = entry(output, "n", LNA.output.device_w)
    source_table = entry(source, "p", LNA.output.source_w, LNA.output.source_l)
    n_table, p_table = entry(cs_n, "n", LNA.cs_n_w), entry(cs_p, "p", LNA.cs_p_w)

    # rfout: the port and every drain on it
    g_out = 1 / bench.RL + sum(quantity(device, "gds") for device in (output, source, cs_n, cs_p))
    miller = gm_out / g_out

    # X: load and C_X, the output gate behind its coupling capacitor
    gate = {"name": "output", "cgg": out_table["cgg"], "cgd": out_table["cgd"], "gain": miller,
            "mim": LNA.output.coupling_capacitance}
    degeneration = 1 / (1 / LNA.source_resistance + 1 / bench.RS)
    pole = lna.pole_at_x(m1_table["cdd"], [gate], conductances={"load": 1 / LNA.load_resistance},
                         m1_output_resistance=lna.cg_output_resistance(gm1, gmb1, gds1, degeneration))
    z_x = lna.x_impedance(LNA.load_resistance, pole["c_x"], frequency)

    def division(device, gain, coupling):
        return coupling / (coupling + device["cgg"] + device["cgd"] * gain)

    cg_gain = abs(gm_out * division(out_table, miller, LNA.output.coupling_capacitance) * z_x)

    # rfin: M1's source, and the pair's gates behind their coupling capacitors with Miller
    voltage_gain = (gm_n + gm_p + gm_out * abs(lna.x_gain(lna.cg_admittance(gm1, gmb1, gds1, z_x), z_x))) / g_out
    coupling = LNA.cs_coupling_capacitance
    shares = {"cs_n": division(n_table, voltage_gain, coupling), "cs_p": division(p_table, voltage_gain, coupling)}
    behind = {name: (table_entry["cgg"] + table_entry["cgd"] * voltage_gain) * shares[name]
              for name, table_entry in (("cs_n", n_table), ("cs_p", p_table))}
    c_in = lna.input_capacitance(m1_table["cgg"] - m1_table["cgd"], m1_table["cdd"] - m1_table["cgd"], others=behind)
    cs_gain = gm_n * shares["cs_n"] + gm_p * shares["cs_p"]
    cs_gamma = (n_table["gamma"] * gm_n + p_table["gamma"] * gm_p) / (gm_n + gm_p)

    # the pmos source copies its diode eight times through 100 kOhm into 4 pF
    corner = 1 / (2 * math.pi * LNA.output.filter_resistance * 2 * LNA.output.filter_capacitance)
    source_noise = lna.mirror_noise(gm_source, source_table["gamma"], kelvin, LNA.output.source_ratio, frequency,
                                    corner=corner, r_filter=LNA.output.filter_resistance)
    return lna.cancelling_noise(gm1, gmb1, gds1, m1_table["gamma"] * m1_scale, kelvin, z_x, cg_gain, gm_n + gm_p,
                                cs_gamma, cs_gain=cs_gain, rs_dc=LNA.source_resistance,
                                load_noise=1 / LNA.load_resistance, output_devices=[(gm_out, out_table["gamma"])],
                                mirrors=[("out", source_noise)], c_in=c_in["total"], frequency=frequency)


def source_at(terms, kelvin):
    """NF (dB) of the hand terms with the source at kelvin in place of T0."""
    return lna.nf_db(1 + (lna.noise_factor(terms) - 1) * bench.T0 / kelvin)


def test_lna_noise_figure_against_the_hand_factor(runs):
    noise, op = runs.get("noise"), runs.get("op")
    assert bench.read_code(noise) == bench.read_code(op)
    simulated = bench.noise_results(noise)["nf_1g_db"]
    table = devices.load("tt", runs.get("tables")[0].parent)
    terms = hand_terms(bench.read_values(op / "op.txt"), table)
    hand = lna.nf_db(lna.noise_factor(terms))
    doubled = lna.nf_db(lna.noise_factor(hand_terms(bench.read_values(op / "op.txt"), table, m1_scale=2.0)))
    assert abs(hand - simulated) < 1.0, \
        f"NF at tt: hand {hand:.3f} dB ({doubled:.3f} dB with M1's term doubled), noise bench {simulated:.3f} dB; " \
        + ", ".join(f"{name} {value:.3f}" for name, value in terms.items())

    # doubling M1's term moves the hand figure by only about 0.6 dB, inside the band, because M1 gives a
    # quarter of F - 1; a source temperature in Celsius read as kelvin is what the band does see
    wrong = source_at(terms, TT.temperature)
    assert abs(wrong - simulated) > 1.0, f"source at {TT.temperature:g} K: {wrong:.3f} dB"


# two-tone post on a known cubic

A1, A3, AMPLITUDE = 4.0, -1.5, 0.01


def cubic(low_amplitude=AMPLITUDE, high_amplitude=AMPLITUDE, step=bench.STEP, a3=A3, noise=0.0):
    """Time, source, port and output of y = A1 x + a3 x^3 driven matched: the source's EMF is twice the port."""
    time = np.arange(round((bench.SETTLE + 200e-9) / step) + 1) * step
    low, high = bench.TONES
    x = low_amplitude * np.cos(2 * np.pi * low * time) + high_amplitude * np.cos(2 * np.pi * high * time)
    y = A1 * x + a3 * x ** 3 + np.random.default_rng(3).normal(0.0, noise, len(time))
    return time, 2 * x, x, y


def closed_form_iip3_dbm(a1, a3):
    amplitude = math.sqrt(4 * a1 / (3 * abs(a3)))
    return 10 * math.log10(amplitude ** 2 / (2 * bench.RS) / 1e-3)


def test_two_tone_of_a_cubic():
    result = bench.two_tone(*cubic())
    assert result["pin_dbm"] == pytest.approx(10 * math.log10(AMPLITUDE ** 2 / (2 * bench.RS) / 1e-3), abs=1e-6)
    assert abs(result["iip3_dbm"] - closed_form_iip3_dbm(A1, A3)) < 0.2


@pytest.mark.parametrize("ratio", [2.0, 0.5])
def test_two_tone_unequal_products(ratio):
    # IM3 at 2 f1 - f2 is 3/4 a3 A1^2 A2 and at 2 f2 - f1 is 3/4 a3 A1 A2^2, so each side's IIP3 is the
    # closed form times A_own / A_other in power, and the weaker tone's side is worse by 10 log(ratio)
    result = bench.two_tone(*cubic(AMPLITUDE, AMPLITUDE * ratio))
    worse = 970.0 if ratio > 1 else 1030.0
    assert result["worst_product_mhz"] == worse
    assert abs(result["iip3_dbm"] - (closed_form_iip3_dbm(A1, A3) - abs(10 * math.log10(ratio)))) < 0.2
    better = [side["iip3_dbm"] for side in result["sides"].values() if side["iip3_dbm"] != result["iip3_dbm"]]
    assert abs(better[0] - (closed_form_iip3_dbm(A1, A3) + abs(10 * math.log10(ratio)))) < 0.2


def test_two_tone_refuses_a_window_off_the_step():
    # 100 ns is not a whole number of 15 ps steps
    with pytest.raises(LnaBenchError, match="not coherent"):
        bench.two_tone(*cubic(step=15e-12))


def test_two_tone_refuses_im3_at_the_floor(tmp_path, capsys):
    time, source, port, output = cubic(a3=0.0, noise=1e-6)
    with pytest.raises(LnaBenchError, match="floor"):
        bench.two_tone(time, source, port, output)

    # the post script as signoff calls it
    (tmp_path / "cal_code.txt").write_text("4\n")
    rows = "".join(f"{t:.10e} {s:.10e} {p:.10e} {o:.10e}\n" for t, s, p, o in zip(time, source, port, output))
    (tmp_path / "im3.txt").write_text("time v(source) v(port1) v(port2)\n" + rows)
    assert bench.main(["im3", str(tmp_path)]) == 1
    assert "floor" in capsys.readouterr().err


# LNA at two tone levels

def two_levels(runs, pair):
    results = {level: bench.two_tone(*bench.read_record(runs.get(("im3", level)) / "im3.txt")) for level in pair}
    codes = {bench.read_code(runs.get(("im3", level))) for level in pair}
    assert len(codes) == 1, f"the two runs calibrate to codes {sorted(codes)}"
    return results


@pytest.mark.parametrize("pair", PAIRS, ids=["m35_m30", "m30_m25"])
def test_iip3_at_two_tone_levels(runs, pair):
    low, high = (two_levels(runs, pair)[level] for level in pair)
    assert abs(high["pin_dbm"] - low["pin_dbm"] - (pair[1] - pair[0])) < 0.1
    assert abs(high["iip3_dbm"] - low["iip3_dbm"]) < 1.0, \
        f"IIP3 {low['iip3_dbm']:.2f} dBm at {pair[0]} dBm, {high['iip3_dbm']:.2f} dBm at {pair[1]} dBm"


def slope(results, pair):
    low, high = (results[level] for level in pair)
    tone = f"{bench.TONES[0] / 1e6:g}" if low["worst_product_mhz"] < 1000 else f"{bench.TONES[1] / 1e6:g}"
    return ((high["sides"][tone]["im3_dbm"] - low["sides"][tone]["im3_dbm"])
            / (high["sides"][tone]["pin_dbm"] - low["sides"][tone]["pin_dbm"]))


def test_im3_slope_below_the_bench_level(runs):
    pair = PAIRS[0]
    value = slope(two_levels(runs, pair), pair)
    assert abs(value - 3) < 0.3, f"IM3 slope {value:.2f} from {pair[0]} to {pair[1]} dBm"


@pytest.mark.xfail(strict=True, reason="listed miss: the LNA's IM3 at 970 MHz grows by about 2.6 dB a dB from -30 "
                                       "to -25 dBm with a window from 100 ns and from 500 ns alike, so a "
                                       "fifth-order term already shows above the bench's level")
def test_im3_slope_above_the_bench_level(runs):
    pair = PAIRS[1]
    value = slope(two_levels(runs, pair), pair)
    assert abs(value - 3) < 0.3, f"IM3 slope {value:.2f} from {pair[0]} to {pair[1]} dBm"
