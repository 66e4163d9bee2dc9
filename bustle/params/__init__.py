from dataclasses import dataclass
from fractions import Fraction

GRID = 0.005

# gds layer and datatype
LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal1_pin": (8, 2),
    "psd": (14, 0),
    "via1": (19, 0),
    "metal2": (10, 0),
    "metal2_pin": (10, 2),
    "via2": (29, 0),
    "metal3": (30, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "metal5_pin": (67, 2),
    "mim": (36, 0),
    "vmim": (129, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
    "topmetal1_pin": (126, 2),
    "topvia2": (133, 0),
    "topmetal2": (134, 0),
    "nwell": (31, 0),
    "polyres": (128, 0),
}

# rule values the layout scripts draw to (um)
RULES = {
    "activ_width": 0.15,
    "activ_space": 0.21,
    "poly_width": 0.13,
    "poly_space": 0.18,
    "poly_over_activ": 0.18,
    "poly_to_activ": 0.07,
    "cont_size": 0.16,
    "cont_space": 0.18,
    "activ_over_cont": 0.07,
    "poly_over_cont": 0.07,
    "cont_on_poly_to_activ": 0.14,
    "cont_to_gate": 0.11,
    "psd_over_cont": 0.09,
    "psd_over_activ": 0.03,
    "psd_to_nactiv": 0.18,
    "m1_width": 0.16,
    "m1_space": 0.18,
    "m1_wide_space": 0.22,
    "m1_min_area": 0.09,
    "m1_over_cont_end": 0.05,
    "via1_size": 0.19,
    "via1_space": 0.22,
    "m1_over_via1": 0.01,
    "m1_over_via1_end": 0.05,
    "m2_width": 0.20,
    "m2_space": 0.21,
    "m2_wide_space": 0.24,
    "m2_over_via1": 0.005,
    "m2_over_via1_end": 0.05,
    "nwell_width": 0.62,
    "nwell_over_pactiv": 0.31,
    "nwell_to_nactiv": 0.31,
    "nwell_over_ntap": 0.24,
    "ntap_width": 1.0,
    "m5_over_topvia1": 0.1,
    "mim_space": 0.6,
    "m5_over_mim": 0.6,
    "topmetal1_to_mim": 0.6,
    "topvia1_size": 0.42,
    "topvia1_space": 0.42,
    "topmetal1_over_topvia1": 0.42,
    "topmetal1_width": 1.64,
    "topmetal1_space": 1.64,
    "topvia2_size": 0.9,
    "topmetal1_over_topvia2": 0.5,
    "topmetal2_over_topvia2": 0.5,
    "topmetal2_width": 2.0,
    "topmetal2_space": 2.0,
}


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def number(value):
    text = f"{value:g}"
    return text.replace(".", "p").replace("-", "m")


@dataclass(frozen=True)
class GuardRing:
    ring: str = "p"
    width: float = 0.5
    dummies: int = 2
    dummy_w: float = 1.0
    dummy_l: float = 0.5

    @property
    def name(self):
        return (f"ring_{self.ring}_w{number(self.width)}_d{self.dummies}"
                f"_{number(self.dummy_w)}x{number(self.dummy_l)}")

    @property
    def rail(self):
        return "vss" if self.ring == "p" else "vdd"


class Polarised:
    """Ring and rail of a one-polarity cell: NMOS in a p-tap ring on vss, PMOS in an n-tap ring on vdd."""

    @property
    def ring(self):
        return "p" if self.polarity == "n" else "n"

    @property
    def rail(self):
        return "vss" if self.polarity == "n" else "vdd"


@dataclass(frozen=True)
class TrimMirror(Polarised):
    polarity: str = "n"
    finger_w: float = 1.25
    l: float = 0.5
    reference_fingers: int = 2
    unit_fingers: int = 8
    fixed_units: int = 8
    bits: int = 3
    switch_w: float = 2.0
    switch_l: float = 0.13
    cascode_w: float = 4.0
    cascode_l: float = 0.3
    amplifier_w: float = 2.0
    amplifier_l: float = 0.5
    amplifier_fingers: int = 4
    load_l: float = 14.0
    load_w: float = 0.5
    mirror_rows: int = 3
    ring_width: float = 0.5

    @property
    def name(self):
        return (f"trimmirror_{self.polarity}_w{number(self.finger_w)}_l{number(self.l)}"
                f"_r{self.reference_fingers}_u{self.unit_fingers}_f{self.fixed_units}_b{self.bits}"
                f"_s{number(self.switch_w)}x{number(self.switch_l)}"
                f"_c{number(self.cascode_w)}x{number(self.cascode_l)}"
                f"_a{number(self.amplifier_w)}x{number(self.amplifier_l)}x{self.amplifier_fingers}"
                f"_rh{number(self.load_w)}x{number(self.load_l)}"
                f"_k{self.mirror_rows}_g{number(self.ring_width)}")

    @property
    def far_rail(self):
        return "vdd" if self.polarity == "n" else "vss"

    @property
    def load_bulk(self):
        # the pmos cell's loads lie in its one nwell
        return self.rail

    @property
    def leg_units(self):
        return [1 << bit for bit in range(self.bits)]

    @property
    def units(self):
        return self.fixed_units + sum(self.leg_units)

    @property
    def ratio(self):
        return self.unit_fingers / self.reference_fingers

    @property
    def trim_ports(self):
        # the pmos switches conduct with their gate low, so that mirror takes inverted bits
        suffix = "" if self.polarity == "n" else "_b"
        return [f"trim{bit}{suffix}" for bit in range(self.bits)]

    @property
    def ports(self):
        return ["iref", "gate", "out", *self.trim_ports, "vdd", "vss"]


@dataclass(frozen=True)
class DiffPair(Polarised):
    polarity: str = "n"
    finger_w: float = 2.0
    l: float = 1.0
    fingers: int = 4
    tail_fingers: int = 4
    ring_width: float = 0.5

    @property
    def name(self):
        return (f"pair_{self.polarity}_w{number(self.finger_w)}_l{number(self.l)}_f{self.fingers}"
                f"_t{self.tail_fingers}_g{number(self.ring_width)}")

    @property
    def ports(self):
        return ["inp", "inn", "drain_p", "drain_n", "bias", self.rail]


@dataclass(frozen=True)
class CascodeStack(Polarised):
    polarity: str = "n"
    lower_w: float = 1.25
    lower_l: float = 0.5
    upper_w: float = 2.0
    upper_l: float = 0.5
    fingers: int = 4
    ring_width: float = 0.5

    @property
    def name(self):
        return (f"cascode_{self.polarity}_w{number(self.lower_w)}_l{number(self.lower_l)}"
                f"_u{number(self.upper_w)}x{number(self.upper_l)}_f{self.fingers}_g{number(self.ring_width)}")

    @property
    def ports(self):
        return ["gate", "cascode_gate", "mid", "out", self.rail]


@dataclass(frozen=True)
class ResistorArray:
    w: float = 5.0
    l: float = 20.0
    units: int = 16
    connection: str = "series"
    dummies: int = 1
    ring_width: float = 0.5

    def __post_init__(self):
        if self.connection not in ("series", "parallel"):
            raise ValueError(f"connection must be series or parallel, not {self.connection!r}")

    @property
    def name(self):
        kind = "s" if self.connection == "series" else "p"
        return (f"rarray_{kind}{self.units}_w{number(self.w)}_l{number(self.l)}_d{self.dummies}"
                f"_g{number(self.ring_width)}")

    @property
    def ring(self):
        return "p"

    @property
    def rail(self):
        return "vss"

    @property
    def taps(self):
        return [f"t{index}" for index in range(self.units + 1)]

    @property
    def ports(self):
        ends = self.taps if self.connection == "series" else ["a", "b"]
        return [*ends, self.rail]


@dataclass(frozen=True)
class CapacitorArray:
    """Square cmim units in rows x columns, each column of one group, inside rings of shorted dummy units."""
    unit: float = 7.4
    rows: int = 2
    pattern: str = "abbabaab"
    dummies: int = 1

    # no tap ring, and the dummies sit on the common bottom plate
    ring = None
    rail = "bottom"

    def __post_init__(self):
        if not self.pattern or set(self.pattern) != {"a", "b"}:
            raise ValueError(f"pattern {self.pattern!r} must hold both groups a and b and nothing else")
        if self.rows < 1 or self.dummies < 1:
            raise ValueError("an array needs at least one active row and one ring of dummies")
        if self.centre("a") != self.centre("b"):
            raise ValueError(f"pattern {self.pattern!r} is not common-centroid: a at column "
                             f"{float(self.centre('a')):g}, b at {float(self.centre('b')):g}")

    @property
    def name(self):
        return f"carray_u{number(self.unit)}_r{self.rows}_{self.pattern}_d{self.dummies}"

    def columns(self, group):
        return [index for index, letter in enumerate(self.pattern) if letter == group]

    def centre(self, group):
        columns = self.columns(group)
        return Fraction(sum(columns), len(columns))

    def units(self, group):
        return len(self.columns(group)) * self.rows

    @property
    def ports(self):
        return ["top_a", "top_b", "bottom"]


# signed-off cells
CELLS = {}


def register(params):
    if params.name in CELLS:
        raise ValueError(f"cell {params.name} is registered twice")
    CELLS[params.name] = params
    return params


TRIM_MIRROR_N = register(TrimMirror(polarity="n"))
TRIM_MIRROR_P = register(TrimMirror(polarity="p", finger_w=2.5, switch_w=4.0, cascode_w=12.0, cascode_l=0.13,
                                    amplifier_w=4.0, amplifier_fingers=8, load_l=46.0, ring_width=1.0))
TRIM_MIRROR_LNA = register(TrimMirror(polarity="n", finger_w=0.5, l=1.6, fixed_units=2))
RING_P = register(GuardRing(ring="p"))
RING_N = register(GuardRing(ring="n", width=1.0))
PAIR_N = register(DiffPair(polarity="n"))
PAIR_P = register(DiffPair(polarity="p", l=0.5, ring_width=1.0))
CASCODE_N = register(CascodeStack(polarity="n"))
CASCODE_P = register(CascodeStack(polarity="p", lower_w=2.5, upper_w=4.0, ring_width=1.0))
RARRAY_LADDER = register(ResistorArray(w=5.0, l=20.0, units=16, connection="series"))
CARRAY_PAIR = register(CapacitorArray(unit=7.4, rows=2, pattern="abbabaab", dummies=1))


def lookup(name):
    if name not in CELLS:
        raise KeyError(f"unknown cell {name!r}; known: {', '.join(sorted(CELLS))}")
    return CELLS[name]

