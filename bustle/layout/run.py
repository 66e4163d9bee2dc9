import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bustle.params import GuardRing, TrimMirror, lookup  # noqa: E402
from bustle.layout import ring, trimmirror  # noqa: E402
from bustle.layout.draw import new_layout  # noqa: E402

DRAWERS = {TrimMirror: trimmirror.draw, GuardRing: ring.draw}


def build(name, folder):
    params = lookup(name)
    layout = new_layout()
    cell = layout.create_cell(name)
    DRAWERS[type(params)](cell, params)
    cell.flatten(True)
    path = Path(folder) / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


names = [name for name in globals().get("cell", "").split(",") if name]
folder = globals().get("out", str(ROOT / "build" / "gds"))
if not names:
    raise SystemExit("give the cells as -rd cell=NAME[,NAME]")
for name in names:
    print(build(name, folder))
