from pathlib import Path

import klayout.db as db
import pytest

GDS = Path(__file__).resolve().parents[1] / "build" / "gds"


def built(params):
    path = GDS / f"{params.name}.gds"
    if not path.exists():
        pytest.fail(f"{path} is absent, run make build first")
    return path


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} holds {len(tops)} top cells")
    return layout, tops[0]
