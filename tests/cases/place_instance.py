import sys
from pathlib import Path

sys.path.insert(0, str(Path(root)))

from bustle.layout.draw import new_layout  # noqa: E402
from bustle.layout.run import place  # noqa: E402
from bustle.params import TRIM_MIRROR_N  # noqa: E402

# a block holding the nmos trim mirror twice, once turned by a quarter
layout = new_layout()
block = layout.create_cell("block")
place(block, TRIM_MIRROR_N, 0.0, 0.0)
place(block, TRIM_MIRROR_N, 200.0, 0.0, rotation=1)
layout.write(out)
