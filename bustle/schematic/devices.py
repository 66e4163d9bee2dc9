import hdl21 as h
from hdl21.prefix import µ


def mos(polarity, width, length, fingers):
    """Kit lv MOS of total width width * fingers (um)."""
    kind = h.Nmos if polarity == "n" else h.Pmos
    return kind(w=width * fingers * µ, l=length * µ, nf=fingers, family=h.MosFamily.CORE)


def rhigh(width, length):
    return h.ThreeTerminalResistor(model="rhigh", w=width * µ, l=length * µ)
