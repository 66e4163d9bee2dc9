"""Spread of the calibrated S21 at 1 GHz over the specification's corners, one ngspice process a corner.

signoff runs it once as the ``spread`` bench's command, with $SIGNOFF_HEADER (the models of its own corner),
$SIGNOFF_NETLIST and $SIGNOFF_DIR. The header's corner lines are rewritten for each corner of
signoff/lna.limits.toml, and the trim deck runs under each.
"""

import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bustle.bench.lna import LnaBenchError, read_code, read_gains

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "lna.limits.toml"
DECK = ROOT / "benches" / "lna_trim.sp"
CALIBRATE = ROOT / "benches" / "calibrate.inc"

# header line of each corner key: library file and section prefix
SECTIONS = {"process": ("cornerMOSlv.lib", "mos_"), "process_hv": ("cornerMOShv.lib", "mos_"),
            "res": ("cornerRES.lib", "res_"), "cap": ("cornerCAP.lib", "cap_"), "hbt": ("cornerHBT.lib", "hbt_"),
            "diode": ("cornerDIO.lib", "dio_")}


def corners(path=LIMITS):
    try:
        table = tomllib.loads(Path(path).read_text())["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise LnaBenchError(f"cannot read the corners of {path}: {error}") from error
    if len(table) < 2:
        raise LnaBenchError(f"{path} names {len(table)} corner, so there is no spread")
    return table


def corner_header(header, corner):
    """The header with its model sections, temperature and supply set to the corner's."""
    values = {"process": corner["process"], "process_hv": corner["process"], "res": corner["res"],
              "cap": corner["cap"], "hbt": corner["hbt"], "diode": corner["process"]}
    text = "\n".join(line for line in header.splitlines() if not line.lstrip().startswith("*"))
    for key, (library, prefix) in SECTIONS.items():
        pattern = re.compile(rf"^(\.lib\s+\S*{re.escape(library)}\s+){re.escape(prefix)}\w+\s*$", re.M | re.I)
        text, count = pattern.subn(lambda match: f"{match.group(1)}{prefix}{values[key]}", text)
        if key == "process" and count != 1:
            raise LnaBenchError(f"the header has {count} lines of {library}, expected 1")
    for keyword, value in ((r"\.temp", corner["temp"]), (r"\.param\s+vdd", corner["vdd"])):
        pattern = re.compile(rf"^({keyword}\s*=?\s*)\S+\s*$", re.M | re.I)
        text, count = pattern.subn(lambda match: f"{match.group(1)}{value}", text)
        if count != 1:
            raise LnaBenchError(f"the header has {count} lines matching {keyword}, expected 1")
    return text


def deck(header, netlist, corner):
    title, _, body = DECK.read_text().partition("\n")
    body = body.replace(".include benches/calibrate.inc", f".include {CALIBRATE}")
    return f"{title} at {corner['name']}\n{corner_header(header, corner)}\n.include {netlist}\n{body}"


def run(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("cal_code.txt", "gains.txt"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "run.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise LnaBenchError(f"ngspice did not finish in {folder}: {error}") from error
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.M | re.I):
        raise LnaBenchError(f"ngspice failed in {folder}, see run.log")
    code = read_code(folder)
    return code, read_gains(folder)[code]


def spread(header, netlist, folder, table):
    jobs = {}
    with ThreadPoolExecutor(len(table)) as pool:
        for corner in table:
            jobs[corner["name"]] = pool.submit(run, Path(folder) / corner["name"], deck(header, netlist, corner))
        results = {name: job.result() for name, job in jobs.items()}
    gains = [gain for _, gain in results.values()]
    lines = [f"gain_spread_db = {max(gains) - min(gains):.6g}"]
    lines += [f"{name}: code {code}, S21 {gain:.3f} dB" for name, (code, gain) in results.items()]
    return lines


def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        print(f"lna spread: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    header = os.environ["SIGNOFF_HEADER"]
    if Path(header).is_file():
        header = Path(header).read_text()
    try:
        lines = spread(header, os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"], corners())
    except LnaBenchError as error:
        print(f"lna spread: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
