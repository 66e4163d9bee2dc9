from pathlib import Path

import hdl21 as h
import ihp_hdl21

from bustle.params import CapacitorArray, CascodeStack, DiffPair, GuardRing, ResistorArray, TrimMirror, lookup
from bustle.params.lna import BLOCKS, CancellingParams
from bustle.schematic.carray import capacitor_array
from bustle.schematic.cascode import cascode_stack
from bustle.schematic.pair import diff_pair
from bustle.schematic.rarray import resistor_array
from bustle.schematic.ring import guard_ring
from bustle.schematic.trimmirror import trim_mirror


def generator(params):
    if isinstance(params, TrimMirror):
        return trim_mirror(params)
    if isinstance(params, GuardRing):
        return guard_ring(params)
    if isinstance(params, DiffPair):
        return diff_pair(params)
    if isinstance(params, CascodeStack):
        return cascode_stack(params)
    if isinstance(params, ResistorArray):
        return resistor_array(params)
    if isinstance(params, CapacitorArray):
        return capacitor_array(params)
    if isinstance(params, CancellingParams):
        # the lna package places the primitives' generators, so it is read only when a block is netlisted
        from bustle.lna.cancelling import generator as cancelling
        return cancelling(params)
    raise TypeError(f"no schematic generator for {type(params).__name__}")


def write_netlist(name, folder="build/netlist"):
    module = generator(BLOCKS[name] if name in BLOCKS else lookup(name))
    ihp_hdl21.compile(module)
    path = Path(folder) / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w") as stream:
        h.netlist(module, stream, fmt="spice")
    return path
