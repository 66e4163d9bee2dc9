from pathlib import Path

import pytest

from bustle.bench import carray_hand, handcheck, rarray_hand
from bustle.bench.handcheck import HandCheckError, kit, run_cell_deck
from bustle.bench.mirror import figures, read_table
from bustle.params import CARRAY_PAIR, RARRAY_LADDER, TRIM_MIRROR_LNA

ROOT = Path(__file__).resolve().parents[1]

# each hand check's module, cell, its table, and a line that puts an unknown device in its deck
BENCHES = {
    "rarray": (rarray_hand, RARRAY_LADDER.name, "rarray.txt",
               ("vss vss 0 0\n", "vss vss 0 0\nxstray t8 vss rppdx w=5u l=20u\n")),
    "carray": (carray_hand, CARRAY_PAIR.name, "carray.txt",
               ("vbottom bottom 0 dc 0\n", "vbottom bottom 0 dc 0\nxstray bottom 0 cap_cmimx\n")),
}


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("fault, says", [
    ("no_netlist", "netlist .* is missing"),
    ("no_ngspice", "ngspice is not on PATH"),
    ("no_cell", "does not instantiate"),
    ("unknown_device", "ngspice failed"),
])
def test_run_that_cannot_start_or_finish_fails(tmp_path, monkeypatch, bench, fault, says):
    module, cell, table, stray = BENCHES[bench]
    deck = module.DECK.read_text()
    if fault == "no_netlist":
        monkeypatch.setattr(handcheck, "NETLISTS", tmp_path / "empty")
    elif fault == "no_ngspice":
        monkeypatch.setenv("PATH", str(tmp_path))
    elif fault == "no_cell":
        deck = deck.replace(f" {cell}\n", f" {bench}_nokit\n")
    else:
        assert stray[0] in deck
        deck = deck.replace(*stray)
    (tmp_path / f"{bench}.sp").write_text(deck)
    monkeypatch.setattr(module, "DECK", tmp_path / f"{bench}.sp")

    # a table of an earlier run must not survive a failed one; without ngspice the folder is not touched
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / table).write_text("left by an earlier run\n")
    with pytest.raises(HandCheckError, match=says):
        module.simulate(tmp_path / "run")
    assert (tmp_path / "run" / table).exists() is (fault == "no_ngspice")


def test_lna_mirror_deck_steps_every_code(tmp_path):
    (tmp_path / "probes.sp").write_text(".save all\n")
    models = kit() / "models"
    header = [f".lib {models / 'cornerMOSlv.lib'} mos_tt", f".lib {models / 'cornerRES.lib'} res_typ", ".temp 27",
              ".param vdd=1.2"]
    run_cell_deck(tmp_path, ROOT / "benches" / "mirror_lna.sp", TRIM_MIRROR_LNA.name, "mirror_lna.txt", header)
    iref, _, cell, currents = read_table((tmp_path / "mirror_lna.txt").read_text())
    assert cell == TRIM_MIRROR_LNA.name
    assert iref == pytest.approx(6.6e-6)
    steps = figures(iref, TRIM_MIRROR_LNA, currents)
    assert 0.95 < steps["step_min_lsb"] <= steps["step_max_lsb"] < 1.05
    assert abs(steps["fullscale_err_pct"]) < 1
    assert all((tmp_path / f"op_{code}.txt").stat().st_size for code in range(8))
    assert (tmp_path / "sweep_lna.txt").stat().st_size
