"""Parameter sets of the LNA's parts and of its top cell. They hold numbers only, so the Makefile can list the blocks
without the generators' packages."""

import hashlib
from dataclasses import dataclass, field

from bustle.params import TRIM_MIRROR_N, TrimMirror, number


def digest(params):
    return hashlib.sha1(repr(params).encode()).hexdigest()[:8]


@dataclass(frozen=True)
class Bias:
    """NMOS reference diode with filtered sink mirrors, and a PMOS diode with filtered source mirrors.

    ``sinks`` and ``sources`` name the ports and their currents in units of the 50 uA reference.
    """
    sinks: tuple = (("trim_reference", 1),)
    sources: tuple = (("replica", 1),)
    n_w: float = 10.0
    n_l: float = 1.0
    p_w: float = 24.0
    p_l: float = 1.0
    finger_w: float = 2.5
    filter_resistance: float = 100e3
    filter_capacitance: float = 2e-12
    filter_resistor_w: float = 0.5

    @property
    def name(self):
        return f"lna_bias_{digest(self)}"


@dataclass(frozen=True)
class Replica:
    """Scaled copy of M1 and RS as a diode, and the filter that holds M1's gate at its gate voltage."""
    device_w: float = 100.0
    device_l: float = 0.13
    source_resistance: float = 200.0
    ratio: int = 25
    finger_w: float = 2.0
    source_resistor_w: float = 2.0
    filter_resistance: float = 20e3
    filter_resistor_w: float = 0.5
    gate_capacitance: float = 4e-12

    @property
    def name(self):
        return f"lna_replica_{digest(self)}"


@dataclass(frozen=True)
class Output:
    """NMOS output device AC-coupled from X, sinking the current that a trimmed PMOS source puts into rfout.

    The trim mirror sets the current of a small PMOS diode, ``source_ratio`` times narrower than the source
    device, so the output current is ``source_ratio`` times the trim mirror's. The mirror is fed
    ``1 / source_ratio`` of the 50 uA reference to keep the output at 1.6 to 3.0 mA over the codes.
    """
    device_w: float = 60.0
    device_l: float = 0.13
    finger_w: float = 2.5
    coupling_capacitance: float = 1.5e-12
    feedback_resistance: float = 30e3
    feedback_resistor_w: float = 0.5
    source_w: float = 600.0
    source_l: float = 0.2
    source_ratio: int = 8
    source_degeneration: float = 0.0
    degeneration_resistor_w: float = 10.0
    reference_w: float = 16.0
    reference_l: float = 1.0
    filter_resistance: float = 100e3
    filter_resistor_w: float = 0.5
    filter_capacitance: float = 2e-12
    mirror: TrimMirror = field(default=TRIM_MIRROR_N)

    def __post_init__(self):
        if self.mirror.polarity != "n":
            raise ValueError("the output stage sinks its trim current out of the source diode, so it takes "
                             "the nmos trim mirror")

    @property
    def name(self):
        return f"lna_output_{digest(self)}"


@dataclass(frozen=True)
class CancellingParams:
    """Common gate M1 into X and the output stage, plus a complementary common-source pair from rfin.

    M1's channel noise reaches rfin and X with opposite signs, so it cancels at rfout when the CS pair's
    transconductance equals the CG path's current gain times 1/Rs + 1/RS. Within the supply the pair reaches
    about a quarter of that, so M1's share of F is cut rather than removed. The CS NMOS sits at the VGS that
    rfout gives the output device, so the current into rfout splits between them by width and the code
    scales both. The CS PMOS keeps a fixed current from its own diode, and that current is also what the two
    NMOS devices carry above the trimmed source's, so the pair's current is used twice.

    The CS pair is run at a high current density because its gate and Miller capacitance load rfin and set S11
    near 2 GHz.
    """
    m1_w: float = 100.0
    m1_l: float = 0.13
    m1_finger_w: float = 2.5
    source_resistance: float = 185.0
    source_resistor_w: float = 10.0
    load_resistance: float = 480.0
    load_resistor_w: float = 10.0
    replica_ratio: int = 26
    gate_filter_resistance: float = 20e3
    gate_capacitance: float = 4e-12
    cs_n_w: float = 110.0
    cs_p_w: float = 95.0
    cs_l: float = 0.13
    cs_finger_w: float = 2.5
    cs_p_ratio: int = 28
    cs_coupling_capacitance: float = 4e-12
    cs_feedback_resistance: float = 20e3
    cs_bias_resistance: float = 100e3
    resistor_w: float = 0.5
    bias: Bias = field(default_factory=lambda: Bias(sinks=(("trim_reference", 0.6), ("cs_reference", 1))))
    output: Output = field(default_factory=lambda: Output(device_w=60.0, coupling_capacitance=4e-12,
                                                                 source_w=360.0))

    @property
    def name(self):
        return f"lna_nc_m{number(self.m1_w)}_{digest(self)}"


# the LNA top cell: the study's noise-cancelling form with a trim mirror sized for its reference and two fixed units
LNA_MIRROR = TrimMirror(polarity="n", finger_w=0.5, l=1.6, fixed_units=2)
LNA = CancellingParams(
    cs_n_w=90.0,
    bias=Bias(sinks=(("trim_reference", 1.05), ("cs_reference", 1))),
    output=Output(device_w=60.0, coupling_capacitance=4e-12, source_w=360.0, mirror=LNA_MIRROR),
)

BLOCKS = {LNA.name: LNA}
