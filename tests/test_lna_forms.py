import dataclasses
import re
import types

import pytest

from bustle.bench.handcheck import kit, run_deck
from bustle.lna import boosted, cancelling, plain
from bustle.lna.parts import replica_of
from bustle.lna.study import PORTS, subcircuits, write_netlist
from bustle.params import CELLS, TRIM_MIRROR_N
from bustle.params.lna import BLOCKS, LNA

KIT = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "cap_cmim"}

# each form's signal-path devices below its top, with their polarity
FORMS = {
    "plain": (plain, {"xm1": "n", "xoutput.xdevice": "n", "xoutput.xsource": "p"}),
    "boosted": (boosted, {"xm1": "n", "xbooster_n": "n", "xbooster_p": "p", "xoutput.xdevice": "n",
                          "xoutput.xsource": "p"}),
    "cancelling": (cancelling, {"xm1": "n", "xcs_n": "n", "xcs_p": "p", "xoutput.xdevice": "n",
                                "xoutput.xsource": "p"}),
    "top": (types.SimpleNamespace(__name__="top", PARAMS=LNA, generator=cancelling.generator),
            {"xm1": "n", "xcs_n": "n", "xcs_p": "p", "xoutput.xdevice": "n", "xoutput.xsource": "p"}),
}
NAMES = {"plain": "lna_plain", "boosted": "lna_boosted", "cancelling": cancelling.PARAMS.name, "top": LNA.name}
MIRRORS = {"plain": TRIM_MIRROR_N, "boosted": TRIM_MIRROR_N, "cancelling": TRIM_MIRROR_N, "top": LNA.output.mirror}
QUANTITIES = ("vds", "vdss", "ids")

DECK = """LNA form operating point at codes 0 and 7
vdd vdd 0 1.2
iref vdd iref 50u
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vin rfin_port 0 0
rin rfin_port rfin_block 50
cin rfin_block rfin 10n
cout rfout rfout_block 10n
rout rfout_block 0 50
xdut rfin rfout iref trim0 trim1 trim2 vdd 0 @TOP@
.save @PROBES@
.control
set num_threads=1
op
print @PROBES@ > code0.txt
alter vt0 dc=1.2
alter vt1 dc=1.2
alter vt2 dc=1.2
op
print @PROBES@ > code7.txt
.endc
.end
"""


def netlist(form, tmp_path, params=None):
    path = tmp_path / f"{form.__name__.rsplit('.', 1)[-1]}.spice"
    top = write_netlist(form, form.PARAMS if params is None else params, path)
    return top, subcircuits(path.read_text()), path


def width(words):
    match = next((re.fullmatch(r"w='?([0-9.e+-]+)u'?", word) for word in words if word.startswith("w=")), None)
    assert match, f"no width on {' '.join(words)}"
    return float(match.group(1))


def instance_words(path, cell, name):
    """The words of one instance line of a cell, continuation lines joined."""
    text = path.read_text().replace("\n+", " ")
    block = re.search(rf"(?ms)^\.SUBCKT {re.escape(cell)}\b(.*?)^\.ENDS", text, re.IGNORECASE)
    assert block, f"no subcircuit {cell}"
    lines = [line.split() for line in block.group(1).splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1, f"{cell} holds {len(lines)} instances {name}"
    return lines[0]


@pytest.mark.parametrize("name", FORMS)
def test_ports_in_order_and_x_is_m1_drain(tmp_path, name):
    form, _ = FORMS[name]
    top, cells, _ = netlist(form, tmp_path)
    assert top == NAMES[name]
    assert cells[top][0] == PORTS
    m1 = [nets for instance, nets, _ in cells[top][1] if instance == "xm1"]
    assert len(m1) == 1 and m1[0][0] == "x"


@pytest.mark.parametrize("name", FORMS)
def test_only_kit_devices_and_subcircuits(tmp_path, name):
    form, _ = FORMS[name]
    _, cells, _ = netlist(form, tmp_path)
    for cell, (_, instances) in cells.items():
        assert instances, f"{cell} is empty"
        for instance, _, reference in instances:
            assert instance.startswith("x"), f"{cell}: {instance} is a primitive element"
            assert reference in KIT or reference in cells, f"{cell}: {instance} places {reference}"


@pytest.mark.parametrize("name", FORMS)
def test_trim_mirror_is_placed_once(tmp_path, name):
    form, _ = FORMS[name]
    _, cells, _ = netlist(form, tmp_path)
    placed = [reference for _, instances in cells.values() for _, _, reference in instances]
    assert placed.count(MIRRORS[name].name) == 1


def test_top_cell_is_registered_and_places_a_signed_off_mirror():
    assert BLOCKS[LNA.name] is LNA and LNA.name not in CELLS
    assert CELLS.get(LNA.output.mirror.name) == LNA.output.mirror


def test_trim_mirror_gate_is_filtered(tmp_path):
    """The mirror's gate port reaches its diode only through a kit resistor, with a cmim from the gate to a rail."""
    _, cells, _ = netlist(FORMS["top"][0], tmp_path)
    stage = LNA.output.name
    mirror = LNA.output.mirror
    ports = cells[mirror.name][0]
    placed = [nets for _, nets, reference in cells[stage][1] if reference == mirror.name]
    assert len(placed) == 1
    nets = dict(zip(ports, placed[0]))
    gate, diode = nets["gate"], nets["iref"]
    assert gate != diode
    resistors = [nets for _, nets, reference in cells[stage][1] if reference in ("rhigh", "rppd")
                 and set(nets[:2]) == {gate, diode}]
    capacitors = [nets for _, nets, reference in cells[stage][1] if reference == "cap_cmim"
                  and nets[0] == gate and nets[1] in ("vss", "vdd")]
    assert len(resistors) == 1 and capacitors


@pytest.mark.parametrize("name", FORMS)
@pytest.mark.parametrize("half", [False, True], ids=["full", "half"])
def test_m1_and_its_replica_follow_m1_w(tmp_path, name, half):
    form, _ = FORMS[name]
    params = form.PARAMS
    if half:
        params = dataclasses.replace(params, m1_w=params.m1_w / 2)
    top, _, path = netlist(form, tmp_path, params)
    assert width(instance_words(path, top, "xm1")) == pytest.approx(params.m1_w)
    replica = width(instance_words(path, replica_of(params).name, "xdevice"))
    assert replica == pytest.approx(params.m1_w / params.replica_ratio)


@pytest.mark.parametrize("name", FORMS)
def test_signal_path_saturated_at_codes_0_and_7(tmp_path, name):
    form, signal = FORMS[name]
    top, _, path = netlist(form, tmp_path)
    probes = {device: [f"@n.xdut.{device}.nsg13_lv_{polarity}mos[{quantity}]" for quantity in QUANTITIES]
              for device, polarity in signal.items()}
    listed = " ".join(probe for device in probes.values() for probe in device)
    models = kit() / "models"
    header = [f".lib {models / 'cornerMOSlv.lib'} mos_tt", f".lib {models / 'cornerRES.lib'} res_typ",
              f".lib {models / 'cornerCAP.lib'} cap_typ", ".temp 27", f".include {path}"]
    run_deck(tmp_path, DECK.replace("@TOP@", top).replace("@PROBES@", listed), header)

    for code in (0, 7):
        values = {}
        for line in (tmp_path / f"code{code}.txt").read_text().splitlines():
            words = line.split()
            if len(words) == 3 and words[1] == "=":
                values[words[0].lower()] = float(words[2])
        for device, keys in probes.items():
            missing = [key for key in keys if key.lower() not in values]
            assert not missing, f"code {code}: the operating point lacks {', '.join(missing)}"
            vds, vdss, ids = (abs(values[key.lower()]) for key in keys)
            assert ids > 50e-6, f"{device} at code {code} carries {ids * 1e6:.1f} uA"
            assert vds > vdss + 0.05, f"{device} at code {code}: VDS {vds:.3f} V, VDS,sat {vdss:.3f} V"
