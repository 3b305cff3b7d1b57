"""Connections of every cell, as in the architecture's device tables."""

from dataclasses import dataclass, replace


@dataclass(frozen=True)
class Connection:
    name: str
    type: str
    drain: str
    gate: str
    source: str
    bulk: str
    role: str


def _nfet(name, drain, gate, source, role):
    return Connection(name, "nfet", drain, gate, source, "vss", role)


def _pfet(name, drain, gate, source, role):
    return Connection(name, "pfet", drain, gate, source, "vdd", role)


OTA_CORE_PORTS = (
    "vdd", "vss", "inp", "inn", "outp", "outn", "vcm",
    "vg1", "vg2", "cmfb", "vgload",
)

OTA_CORE = (
    # tails
    _nfet("M1", "p1", "vg1", "vss", "tail of pair 1, I1"),
    _nfet("M2", "p2", "vg2", "vss", "tail of pair 2, I2"),

    # input quad
    _nfet("M3", "outn", "inp", "p1", "pair 1"),
    _nfet("M4", "outp", "inn", "p1", "pair 1"),
    _nfet("M5", "outp", "inp", "p2", "pair 2"),
    _nfet("M6", "outn", "inn", "p2", "pair 2"),

    # loads and their replica
    _pfet("M7", "outp", "vrep", "vdd", "main load"),
    _pfet("M8", "outn", "vrep", "vdd", "main load"),
    _pfet("M9", "outp", "vgload", "vdd", "CMFB trim"),
    _pfet("M10", "outn", "vgload", "vdd", "CMFB trim"),
    _nfet("MR1", "pr1", "vg1", "vss", "replica of I1"),
    _nfet("MR2", "pr2", "vg2", "vss", "replica of I2"),
    _nfet("MR3", "vrep", "vcm", "pr1", "replica of pair 1, holds MR1 at the VDS of M1"),
    _nfet("MR5", "vrep", "vcm", "pr2", "replica of pair 2, holds MR2 at the VDS of M2"),
    _pfet("MR7", "vrep", "vrep", "vdd", "replica diode"),

    # CMFB amplifier
    _nfet("M21", "vdd", "outp", "sx", "sense pair"),
    _nfet("M22", "vdd", "outn", "sx", "sense pair"),
    _nfet("M23", "cmfb", "vcm", "sy", "reference pair"),
    _nfet("M24", "cmfb", "vcm", "sy", "reference pair"),
    _nfet("M25", "sx", "vbias", "vss", "CMFB tail"),
    _nfet("M26", "sy", "vbias", "vss", "CMFB tail"),
    _pfet("M27", "cmfb", "cmfb", "vdd", "CMFB output diode"),
    _nfet("M28", "sx", "vdd", "sy", "degeneration, triode"),
    _nfet("M29", "vbias", "vbias", "vss", "CMFB tail bias diode"),
    _pfet("M30", "vbias", "vrep", "vdd", "CMFB tail current, copy of the load"),
)

GM_CONTROL_PORTS = ("vdd", "vss", "vg1", "vg2", "ia", "ib")

GM_CONTROL = (
    # translinear loop
    _nfet("M11", "vg1", "vg1", "vss", "loop diode, I11 = I12 + Ictrl, gate of M1"),
    _nfet("M12", "d", "ia", "vg1", "loop device, I12"),
    _nfet("M13", "ib", "ib", "vss", "loop diode, Ia + Ib"),
    _nfet("M14", "ia", "ia", "ib", "loop diode, Ia"),

    # copy of I12 into the second tail
    _pfet("M16", "d", "d", "vdd", "mirror diode, I12"),
    _pfet("M17", "vg2", "d", "vdd", "mirror output, I12, at its own VSD"),
    _nfet("M15", "vg2", "vg2", "vss", "diode, gate of M2"),
)

BIAS_REF_PORTS = ("vdd", "vss", "ia", "ib", "iref")

BIAS_REF = (
    # constant-overdrive beta multiplier
    _nfet("MA", "na", "na", "vss", "reference diode, Iref"),
    _nfet("MB", "nb", "na", "nr", "wide device"),
    _nfet("MT", "nr", "vdd", "vss", "resistor, triode"),
    _pfet("MP1", "na", "nb", "vdd", "mirror output into MA"),
    _pfet("MP2", "nb", "nb", "vdd", "mirror diode"),

    # start-up
    _nfet("MS1", "nb", "ns", "na", "start-up injector, off once running"),
    _pfet("MS2", "ns", "na", "vdd", "start-up pull-up"),
    _nfet("MS3", "ns", "na", "vss", "start-up pull-down"),

    # outputs
    _pfet("MPA", "ia", "nb", "vdd", "Ia into the loop"),
    _pfet("MPB", "ib", "nb", "vdd", "Ib into the loop"),
    _nfet("MI", "iref", "na", "vss", "copy of Iref for the control DAC"),
)

# output stages of the gain study (doc/ota_core.rst, section "Output stage"); the netlist writer
# draws the plain stage
@dataclass(frozen=True)
class OutputStage:
    name: str
    nmos: bool = False
    pmos: bool = False
    bias: str = "reference"

    def __post_init__(self):
        if self.bias not in ("reference", "replica"):
            raise ValueError(f"stage {self.name}: bias {self.bias!r} is neither 'reference' nor 'replica'")


PLAIN = OutputStage("plain")

CASCODE_NMOS = (
    _nfet("M31", "outp", "vcn", "xp", "NMOS cascode of M4 and M5"),
    _nfet("M32", "outn", "vcn", "xn", "NMOS cascode of M3 and M6"),
    _pfet("M35", "vcn", "np", "vdd", "copy of Iref into the vcn diode"),
    _nfet("M36", "vcn", "vcn", "nf", "vcn diode, above the vcm follower"),
    _nfet("M37", "vdd", "vcm", "nf", "vcm follower"),
    _nfet("M40", "nf", "na", "vss", "sink of the follower and the vcn diode, copy of Iref"),
    _pfet("M43", "np", "np", "vdd", "wide diode, so that M35 keeps saturated close to vdd"),
    _nfet("M44", "np", "na", "vss", "copy of Iref through M43"),
)

CASCODE_PMOS = (
    _pfet("M33", "outp", "vcp", "yp", "PMOS cascode of M7 and M9"),
    _pfet("M34", "outn", "vcp", "yn", "PMOS cascode of M8 and M10"),
    _pfet("MR8", "vrep", "vcp", "yr", "replica cascode, holds MR7 at the VSD of M7"),
    _pfet("M41", "cmfb", "vcp", "yc", "cascode of M27, holds it at the VSD of the trim"),
    _pfet("M42", "vbias", "vcp", "yb", "cascode of M30, holds it at the VSD of MR7"),
    _pfet("M38", "vcp", "vcp", "vdd", "diode of vcp"),
)

# the sink of the vcp diode: a copy of Iref, or of the load current through the CMFB tail bias
VCP_SINK = {
    "reference": _nfet("M39", "vcp", "na", "vss", "copy of Iref through the vcp diode"),
    "replica": _nfet("M39", "vcp", "vbias", "vss", "copy of the load current through the vcp diode"),
}

# drains that move behind a cascode
NMOS_DRAINS = {"M3": "xn", "M4": "xp", "M5": "xp", "M6": "xn"}
PMOS_DRAINS = {"M7": "yp", "M8": "yn", "M9": "yp", "M10": "yn", "MR7": "yr", "M27": "yc", "M30": "yb"}


def staged(stage):
    """Connections of ota_core with an output stage; the bias devices of the cascodes join ota_core."""
    core = []
    for connection in OTA_CORE:
        drain = connection.drain
        if stage.nmos:
            drain = NMOS_DRAINS.get(connection.name, drain)
        if stage.pmos:
            drain = PMOS_DRAINS.get(connection.name, drain)
        core.append(replace(connection, drain=drain))
    if stage.nmos:
        core.extend(CASCODE_NMOS)
    if stage.pmos:
        core.extend(CASCODE_PMOS + (VCP_SINK[stage.bias],))
    return tuple(core)


# port, direction, description; the datasheet and the LEF read this
TUNABLE_OTA_PORT_TABLE = (
    ("vdd", "supply", "3.0 V to 3.3 V"),
    ("vss", "ground", "0 V"),
    ("inp", "input", "positive input, its common mode at vcm (2.15 V)"),
    ("inn", "input", "negative input, its common mode at vcm (2.15 V)"),
    ("outp", "output", "positive output current"),
    ("outn", "output", "negative output current"),
    ("vcm", "input", "common-mode reference of the CMFB, 2.15 V, the common mode of the sizing, "
                     "at which every figure is measured"),
    ("ictrl", "input", "control current sourced into the block, k times the iref current"),
    ("iref", "output", "copy of the reference current, sunk by the block"),
    ("cmfb", "output", "CMFB amplifier output, joined to vgload outside the block"),
    ("vgload", "input", "trim gates of the loads"),
)

TUNABLE_OTA_PORTS = tuple(name for name, _, _ in TUNABLE_OTA_PORT_TABLE)

LEF_PIN = {"supply": ("inout", "power"), "ground": ("inout", "ground"), "input": ("input", "analog"),
           "output": ("output", "analog")}


def lef_pins(cell="tunable_ota"):
    """Port, LEF direction and use of every port of a cell, as Magic's port command takes them."""
    if cell != "tunable_ota":
        raise ValueError(f"no pin table for {cell}; only tunable_ota has a LEF")
    return " ".join(" ".join((name,) + LEF_PIN[direction]) for name, direction, _ in TUNABLE_OTA_PORT_TABLE)


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: tuple


# ictrl is sourced straight into the gate of M1 and M11
TUNABLE_OTA = (
    Instance("xcore", "ota_core",
             ("vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "ictrl", "vg2", "cmfb", "vgload")),
    Instance("xcontrol", "gm_control", ("vdd", "vss", "ictrl", "vg2", "ia", "ib")),
    Instance("xreference", "bias_ref", ("vdd", "vss", "ia", "ib", "iref")),
)


if __name__ == "__main__":
    import sys

    try:
        print(lef_pins(*sys.argv[1:2]))
    except ValueError as error:
        print(f"lofts: {error}", file=sys.stderr)
        sys.exit(1)
