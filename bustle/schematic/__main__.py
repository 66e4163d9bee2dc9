import sys

from bustle.params import CELLS
from bustle.schematic import write_netlist

names = sys.argv[1:] or sorted(CELLS)
for name in names:
    print(write_netlist(name))
