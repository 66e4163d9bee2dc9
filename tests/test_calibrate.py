import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from bustle.bench.calibrate import CalibrationError, pick, read_table
from bustle.bench.handcheck import HandCheckError, run_deck
from bustle.lna import study
from bustle.lna.study import StudyError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "calibrate"
INCLUDE = ROOT / "benches" / "calibrate.inc"
TABLES = sorted(path.name for path in CASES.glob("*.txt"))
EXPECT = re.compile(r'# expect (?:code (\d)|error "([^"]+)")')
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# the input is matched, so v(in) is half the source and a stage gain of 10^(g/20) gives v(port2) = 10^(g/20)/2, S21 = g dB
DECK = """calibration include on an ideal gain stage
vcode code 0 0
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
cblock port1 in 1
rin in 0 50
bstage port2 0 v = v(in) * (@STAGE@)
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
set numdgt=15
.include @INCLUDE@

* the last calibration run was at code 7, so this gain shows the code that the include left set
ac lin 1 1e9 1e9
let bench_gain = db(2 * v(port2))
let chosen_gain = cal_gain[cal_code]
print bench_gain chosen_gain
foreach index 0 1 2 3 4 5 6 7
  let table_gain = cal_gain[$index]
  print table_gain
end
.endc
.end
"""


def expected(name):
    """(code, None) or (None, error message) from the first line of a table."""
    match = EXPECT.match((CASES / name).read_text())
    assert match, f"{name} has no '# expect' line at the top"
    return (int(match[1]), None) if match[1] else (None, match[2])


def stage(text):
    """Gain expression of the stage with one term a table line.

    Each entry goes in as written, so a garbled one must break the deck rather than be read around it.
    A code without a line gets no term and so no gain.
    """
    terms = []
    for line in text.splitlines():
        words = line.split("#", 1)[0].split(None, 1)
        if words:
            code, gain = (words + [""])[:2]
            terms.append(f"(abs(v(code) - {code}) < 0.5) * pow(10, ({gain}) / 20)")
    return " + ".join(terms)


def figures(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match[1], []).append(float(match[2]))
    return found


def simulate(folder, name):
    deck = DECK.replace("@STAGE@", stage((CASES / name).read_text())).replace("@INCLUDE@", str(INCLUDE))
    run_deck(folder, deck, [])
    return (folder / "run.log").read_text()


def test_every_table_says_what_to_expect():
    assert TABLES == ["garbled.txt", "highest.txt", "lowest.txt", "missing.txt", "nonfinite.txt", "nosignal.txt",
                      "plain.txt", "tie.txt", "unordered.txt"]
    for name in TABLES:
        expected(name)


# python twin

@pytest.mark.parametrize("name", TABLES)
def test_twin(name):
    code, message = expected(name)
    text = (CASES / name).read_text()
    if code is None:
        with pytest.raises(CalibrationError, match=re.escape(message)):
            pick(read_table(text))
    else:
        assert pick(read_table(text)) == code


@pytest.mark.parametrize("text, message", [
    ("", "no gain for code 0, 1, 2, 3, 4, 5, 6, 7"),
    ("0 1\n1 2\n2 3\n3 4\n4 5\n5 6\n6 7\n7 8\n3 9\n", "line 9: code 3 given twice"),
    ("0 1\n1 2\n2 3\n3 4\n4 5\n5 6\n6 7\n8 8\n", "line 8: code 8 is outside 0 to 7"),
    ("0 1\n1 2 dB\n", "line 2: cannot read"),
    ("0 1\n1\n", "line 2: cannot read"),
    ("0 1\n1 12dB\n", "line 2: cannot read"),
    ("0 1\n1 1_2\n", "line 2: cannot read"),
    ("0 1\n-1 2\n", "line 2: cannot read"),
    ("0 1\n1 -inf\n", "line 2: gain of code 1 is not finite"),
])
def test_table_refused(text, message):
    with pytest.raises(CalibrationError, match=re.escape(message)):
        read_table(text)


def test_pick_on_some_codes():
    assert pick({3: 11.0, 0: 9.0, 7: 13.0, 5: 11.6}) == 5
    assert pick({4: 12.0, 2: 11.0}) == 2
    assert pick({6: -100.0}) == 6


def test_pick_ties_within_roundoff():
    assert pick({3: 11.0 - 1e-12, 4: 12.0}) == 3
    assert pick({3: 11.0 + 1e-12, 4: 12.0}) == 3
    assert pick({3: 11.0 - 1e-6, 4: 12.0}) == 4


@pytest.mark.parametrize("gains, message", [
    ({}, "no gain"),
    ({0: 11.0, 1: math.nan}, "code 1 has no finite gain"),
    ({0: 11.0, 1: math.inf}, "code 1 has no finite gain"),
    ({0: -100.5, 1: 11.0}, "code 0 has no finite gain above -100 dB"),
    ({0: 11.0, 8: 11.5}, "code 8 is outside 0 to 7"),
])
def test_pick_refused(gains, message):
    with pytest.raises(CalibrationError, match=message):
        pick(gains)


def test_study_uses_the_twin():
    assert study.calibrate({0: 11.0, 1: 12.0}) == 0
    with pytest.raises(StudyError, match="no finite gain"):
        study.calibrate({0: 11.0, 1: math.nan})


def test_command_line():
    command = [sys.executable, "-m", "bustle.bench.calibrate"]
    done = subprocess.run([*command, CASES / "unordered.txt"], cwd=ROOT, capture_output=True, text=True)
    assert (done.returncode, done.stdout) == (0, "cal_code = 3\n")
    done = subprocess.run([*command, CASES / "missing.txt"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == ""
    assert "calibrate: no gain for code 6" in done.stderr


# ngspice include

@pytest.mark.parametrize("name", TABLES)
def test_include(tmp_path, name):
    code, _ = expected(name)
    if code is None:
        with pytest.raises(HandCheckError):
            simulate(tmp_path, name)
        assert "cal_code" not in figures((tmp_path / "run.log").read_text())
        return

    found = figures(simulate(tmp_path, name))
    gains = read_table((CASES / name).read_text())
    assert set(found) == {"cal_code", "bench_gain", "chosen_gain", "table_gain"}
    assert found["cal_code"] == [pick(gains)] == [code]
    assert found["table_gain"] == pytest.approx([gains[key] for key in range(8)], abs=1e-9)
    assert found["bench_gain"] == pytest.approx(found["chosen_gain"], abs=1e-12)
    assert found["chosen_gain"] == pytest.approx([gains[code]], abs=1e-9)


@pytest.mark.parametrize("name, code", [("missing.txt", 6), ("nosignal.txt", 0)])
def test_include_names_the_code_without_gain(tmp_path, name, code):
    with pytest.raises(HandCheckError, match="ngspice failed"):
        simulate(tmp_path, name)
    log = (tmp_path / "run.log").read_text()
    voided = re.findall(r"calibration void: code (\d) has no finite gain above -100 dB", log)
    assert voided == [str(code)]
