import math
import re
import sys
from pathlib import Path

TARGET_DB = 11.5
FLOOR_DB = -100.0
CODES = range(8)

# a later code must be nearer by more than this to win, as in benches/calibrate.inc, where simulated ties differ by roundoff
TIE_DB = 1e-9

CODE = re.compile(r"\d+")
GAIN = re.compile(r"[-+]?((\d+\.?\d*|\.\d+)([eE][-+]?\d+)?|inf|infinity|nan)", re.IGNORECASE)


class CalibrationError(ValueError):
    pass


def read_table(text):
    """Gain in dB of every code, from 'code gain_db' lines."""
    gains = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2 or not CODE.fullmatch(words[0]) or not GAIN.fullmatch(words[1]):
            raise CalibrationError(f"line {number}: cannot read {line!r}")
        code, gain = int(words[0]), float(words[1])
        if code not in CODES:
            raise CalibrationError(f"line {number}: code {code} is outside 0 to 7")
        if code in gains:
            raise CalibrationError(f"line {number}: code {code} given twice")
        if not math.isfinite(gain):
            raise CalibrationError(f"line {number}: gain of code {code} is not finite")
        gains[code] = gain
    missing = [str(code) for code in CODES if code not in gains]
    if missing:
        raise CalibrationError(f"no gain for code {', '.join(missing)}")
    return gains


def pick(gains):
    """Code whose gain is nearest the target; a tie goes to the lower code."""
    if not gains:
        raise CalibrationError("no gain to calibrate on")
    for code, gain in gains.items():
        if code not in CODES:
            raise CalibrationError(f"code {code} is outside 0 to 7")
        if not math.isfinite(gain) or gain < FLOOR_DB:
            raise CalibrationError(f"code {code} has no finite gain above {FLOOR_DB:g} dB ({gain} dB)")

    best = None
    for code in sorted(gains):
        if best is None or abs(gains[code] - TARGET_DB) < abs(gains[best] - TARGET_DB) - TIE_DB:
            best = code
    return best


def main(path):
    path = Path(path)
    if not path.is_file():
        raise CalibrationError(f"no gain table {path}")
    print(f"cal_code = {pick(read_table(path.read_text()))}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python -m bustle.bench.calibrate TABLE")
    try:
        main(sys.argv[1])
    except CalibrationError as error:
        raise SystemExit(f"calibrate: {error}")
