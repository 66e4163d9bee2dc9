import sys

from bustle.params import CELLS
from bustle.params.lna import BLOCKS
from bustle.schematic import write_netlist

names = sys.argv[1:] or [*sorted(CELLS), *sorted(BLOCKS)]
for name in names:
    print(write_netlist(name))
