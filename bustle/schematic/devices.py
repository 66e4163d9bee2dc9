import hdl21 as h
from hdl21.prefix import µ


def mos(polarity, width, length, fingers):
    """Kit lv MOS of total width width * fingers (um)."""
    kind = h.Nmos if polarity == "n" else h.Pmos
    return kind(w=width * fingers * µ, l=length * µ, nf=fingers, family=h.MosFamily.CORE)


def rhigh(width, length):
    return h.ThreeTerminalResistor(model="rhigh", w=width * µ, l=length * µ)


def add_rows(module, polarity, plan, nets, size_of, nets_of, rail):
    """Two-finger devices of each placement row, with a one-finger dummy at each end as drawn.

    The dummies' gates and far sides are on the rail and their inner sides on the row's outer net, so a
    dummy of a row whose outer net is not the rail is an off device.
    """
    for row in plan:
        width, length = size_of(row.kind)
        pair = mos(polarity, width, length, 2)
        dummy = mos(polarity, width, length, 1)
        outer = nets[row.outer]
        module.add(dummy(d=outer, g=rail, s=rail, b=rail), name=f"{row.name}_dummy_left")
        for index, label in enumerate(row.labels):
            inner, gate = nets_of(row.kind, label)
            module.add(pair(d=nets[inner], g=nets[gate], s=outer, b=rail), name=f"{row.name}_{index}")
        module.add(dummy(d=outer, g=rail, s=rail, b=rail), name=f"{row.name}_dummy_right")


def rppd(width, length):
    return h.ThreeTerminalResistor(model="rppd", w=width * µ, l=length * µ)
