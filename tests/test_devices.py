import math

import numpy as np
import pytest

from bustle.analysis import devices
from bustle.analysis.devices import COLUMNS, DeviceBenchError, DeviceTableError, load

# made-up curves: gm/Id and fT step by a fixed amount a decade of current density
ROWS = [
    ("n", 0.13, 1, 20, 2),
    ("n", 0.13, 10, 12, 18),
    ("n", 0.13, 100, 5, 60),
    ("p", 0.13, 2, 15, 1),
    ("p", 0.13, 20, 9, 11),
]


def line(polarity, length, density, gm_id, ft):
    values = {name: 1.0 for name in COLUMNS}
    values.update(polarity=polarity, length_um=length, id_ua_um=density, gm_id_per_v=gm_id, ft_ghz=ft,
                  vgs_v=0.4 + 0.1 * math.log10(density))
    return {name: str(value) for name, value in values.items()}


def write(folder, corner="tt", rows=ROWS, columns=COLUMNS, edit=None, meta=None):
    entries = [line(*row) for row in rows]
    if edit:
        edit(entries)
    text = [meta if meta is not None else f"# corner {corner}: made-up curves", ",".join(columns)]
    text += [",".join(entry.get(name, "") for name in columns) for entry in entries]
    (folder / f"devices_{corner}.csv").write_text("\n".join(text) + "\n")
    return folder


def test_interpolation_in_log_density(tmp_path):
    table = load("tt", write(tmp_path))

    # halfway in log between 1 and 10 uA/um
    point = table.at("n", 0.13, math.sqrt(10))
    assert point["gm_id_per_v"] == pytest.approx(16)
    assert point["ft_ghz"] == pytest.approx(10)
    assert point["vgs_v"] == pytest.approx(0.45)

    # log10(2) = 0.30103 of the first decade
    assert table.at("n", 0.13, 2)["gm_id_per_v"] == pytest.approx(20 - 8 * 0.30103, abs=1e-4)
    assert table.at("n", 0.13, 2)["ft_ghz"] == pytest.approx(2 + 16 * 0.30103, abs=1e-4)
    assert table.at("p", 0.13, 2 * math.sqrt(10))["gm_id_per_v"] == pytest.approx(12)


def test_range_ends(tmp_path):
    table = load("tt", write(tmp_path))
    assert table.at("n", 0.13, 1)["gm_id_per_v"] == pytest.approx(20)
    assert table.at("n", 0.13, 100)["gm_id_per_v"] == pytest.approx(5)
    assert table.at("n", 0.13, 10)["ft_ghz"] == pytest.approx(18)
    for density in (0.999, 100.01, 0, -1, math.nan, math.inf):
        with pytest.raises(DeviceTableError):
            table.at("n", 0.13, density)
    with pytest.raises(DeviceTableError, match="outside"):
        table.at("p", 0.13, 1.99)


def test_density_for_gm_id(tmp_path):
    table = load("tt", write(tmp_path))
    assert table.at_gm_id("n", 0.13, 16)["id_ua_um"] == pytest.approx(math.sqrt(10))
    assert table.at_gm_id("n", 0.13, 20)["id_ua_um"] == pytest.approx(1)
    assert table.at_gm_id("n", 0.13, 5)["id_ua_um"] == pytest.approx(100)
    for gm_id in (20.01, 4.99):
        with pytest.raises(DeviceTableError, match="outside"):
            table.at_gm_id("n", 0.13, gm_id)


def test_unknown_length_and_polarity(tmp_path):
    table = load("tt", write(tmp_path))
    with pytest.raises(DeviceTableError, match="l 0.2 um"):
        table.at("n", 0.2, 10)
    with pytest.raises(DeviceTableError):
        table.at("x", 0.13, 10)


def test_missing_file_and_unknown_corner(tmp_path):
    with pytest.raises(DeviceTableError, match="missing"):
        load("tt", tmp_path)
    write(tmp_path, corner="tt")
    with pytest.raises(DeviceTableError, match="unknown corner"):
        load("typical", tmp_path)


def test_missing_column(tmp_path):
    columns = tuple(name for name in COLUMNS if name != "gamma")
    with pytest.raises(DeviceTableError, match="no column gamma"):
        load("tt", write(tmp_path, columns=columns))


def set_value(name, value, row=1):
    def edit(entries):
        entries[row][name] = value
    return edit


@pytest.mark.parametrize("name, value", [("gm_id_per_v", "abc"), ("ft_ghz", ""), ("cgg_ff_um", "nan"),
                                         ("gamma", "inf"), ("length_um", "0.13um"), ("polarity", "x")])
def test_garbled_value(tmp_path, name, value):
    with pytest.raises(DeviceTableError, match="line 4"):
        load("tt", write(tmp_path, edit=set_value(name, value)))


def test_short_row(tmp_path):
    folder = write(tmp_path)
    path = folder / "devices_tt.csv"
    path.write_text(path.read_text() + "n,0.13,50\n")
    with pytest.raises(DeviceTableError, match="fields"):
        load("tt", folder)


def test_corner_named_in_file(tmp_path):
    write(tmp_path, corner="tt", meta="# corner ss_hot: made-up curves")
    with pytest.raises(DeviceTableError, match="ss_hot"):
        load("tt", tmp_path)
    write(tmp_path, corner="tt", meta="")
    with pytest.raises(DeviceTableError, match="None"):
        load("tt", tmp_path)


def test_curve_needs_distinct_densities(tmp_path):
    rows = ROWS[:3] + [("p", 0.13, 2, 15, 1)]
    with pytest.raises(DeviceTableError, match="pmos"):
        load("tt", write(tmp_path, rows=rows))
    with pytest.raises(DeviceTableError, match="nmos"):
        load("tt", write(tmp_path, edit=set_value("id_ua_um", "1", row=1)))
    with pytest.raises(DeviceTableError, match="no rows"):
        load("tt", write(tmp_path, rows=[]))


def test_error_is_a_value_error():
    assert issubclass(DeviceTableError, ValueError)


def test_unity_crossing_by_hand():
    # gain 20 / (f / GHz): crosses 1 at 20 GHz, between grid points
    frequency = np.logspace(8, 11, 16)
    assert devices.unity_crossing(frequency, 20e9 / frequency) == pytest.approx(20e9)
    with pytest.raises(DeviceBenchError, match="does not cross"):
        devices.unity_crossing(frequency, 0.5e8 / frequency)
    with pytest.raises(DeviceBenchError, match="does not cross"):
        devices.unity_crossing(frequency, 1e12 / frequency)


def test_flicker_fit_by_hand():
    frequency = np.logspace(7, 9, 21)
    white, corner = 4e-24, 50e6
    white_fit, flicker = devices.flicker_fit(frequency, white * (1 + corner / frequency))
    assert white_fit == pytest.approx(white)
    assert flicker / white_fit == pytest.approx(corner)
    with pytest.raises(DeviceBenchError, match="misses"):
        devices.flicker_fit(frequency, white * (1 + (frequency / 1e8) ** 4))


def test_op_output_garbled(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("i(vd) = -1e-4\n@n.xdut.nsg13_lv_nmos[gm] = 1.2e-3\n")
    with pytest.raises(DeviceBenchError, match="lacks"):
        devices.read_op(path, "n")
    path.write_text("i(vd) = nan\n")
    with pytest.raises(DeviceBenchError, match="not finite"):
        devices.read_op(path, "n")
    with pytest.raises(DeviceBenchError, match="missing"):
        devices.read_op(tmp_path / "none.txt", "n")


def drain_driven(folder, volts):
    """Cdd and Cgd per um from an ac run that drives the drain, gate held at volts."""
    lines = devices.circuit("tt", "n", 0.13)
    lines = [f"vd d s {devices.VDS:g} ac 1" if entry.startswith("vd ") else entry for entry in lines]
    lines = [f"vg g s {volts:.6f}" if entry.startswith("vg ") else entry for entry in lines]
    deck = "\n".join(["nmos drain-driven ac", *lines, ".control", "set num_threads=1", "set wr_singlescale",
                      "set wr_vecnames", "ac lin 1 100e6 100e6", "let id = i(vd)", "let ig = i(vg)",
                      "wrdata drain.txt id ig", ".endc", ".end", ""])
    devices.run(folder, deck, "drain")
    (frequency, _, drain, _, gate), = devices.read_blocks(folder / "drain.txt")[0]
    scale = 1e15 / (2 * math.pi * frequency * devices.WIDTH_UM)
    return abs(drain) * scale, abs(gate) * scale


def test_bench_against_second_methods(tmp_path):
    rows = devices.simulate("tt", "n", 0.13, tmp_path, densities=(10, 25))
    assert [round(entry["id_ua_um"]) for entry in rows] == [10, 25]
    low, high = rows

    # the review's gm/Id of 12.7 at 10 uA/um
    assert low["gm_id_per_v"] == pytest.approx(12.7, rel=0.1)

    # fT from the current gain runs about 11 % above gm / (2 pi Cgg), because the drain's
    # transcapacitance from the gate (about 0.5 fF/um) adds a quadrature part to id
    for entry in rows:
        quasi = entry["gm_us_um"] / (2 * math.pi * entry["cgg_ff_um"])
        assert 1.0 < entry["ft_ghz"] / quasi < 1.25
    assert high["ft_ghz"] > low["ft_ghz"]

    # Cgg from the gate current of the same ac run, at 100 MHz
    for entry, ac in zip(rows, devices.read_blocks(tmp_path / "ac.txt")):
        frequency = ac[:, 0]
        index = int(np.argmin(abs(frequency - 1e8)))
        cgg = abs(ac[index, 4]) / (2 * math.pi * frequency[index]) * 1e15 / devices.WIDTH_UM
        assert entry["cgg_ff_um"] == pytest.approx(cgg, rel=0.02)

    # Cdd and Cgd from driving the drain
    cdd, cgd = drain_driven(tmp_path / "drain", low["vgs_v"])
    assert low["cdd_ff_um"] == pytest.approx(cdd, rel=0.03)
    assert low["cgd_ff_um"] == pytest.approx(cgd, rel=0.03)

    # gamma near the long-channel 2/3 to 1 band, gm/Id falling with density
    assert 0.6 < low["gamma"] < 1.2
    assert high["gm_id_per_v"] < low["gm_id_per_v"]

    # the written table reads back
    devices.write(tmp_path / "devices_tt.csv", "tt", rows)
    point = load("tt", tmp_path).at("n", 0.13, 20)
    assert high["ft_ghz"] > point["ft_ghz"] > low["ft_ghz"]


def test_bench_rejects_unknown_corner(tmp_path):
    with pytest.raises(DeviceBenchError, match="unknown corner"):
        devices.simulate("typical", "n", 0.13, tmp_path)
