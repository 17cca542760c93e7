"""SKY130 technology data."""

from dataclasses import dataclass

KIT = "sky130A"
DBU_UM = 0.001
GRID_NM = 5


@dataclass(frozen=True)
class Layer:
    name: str
    number: int
    datatype: int


# drawing layers, from the kit's KLayout layer properties
NWELL = Layer("nwell", 64, 20)
DIFF = Layer("diff", 65, 20)
TAP = Layer("tap", 65, 44)
POLY = Layer("poly", 66, 20)
LICON = Layer("licon1", 66, 44)
NPC = Layer("npc", 95, 20)
NSDM = Layer("nsdm", 93, 44)
PSDM = Layer("psdm", 94, 20)
LI = Layer("li1", 67, 20)
MCON = Layer("mcon", 67, 44)
MET1 = Layer("met1", 68, 20)
VIA = Layer("via", 68, 44)
MET2 = Layer("met2", 69, 20)
VIA2 = Layer("via2", 69, 44)
MET3 = Layer("met3", 70, 20)
VIA3 = Layer("via3", 70, 44)
MET4 = Layer("met4", 71, 20)
CAPM = Layer("capm", 89, 44)
POLYRES = Layer("poly.res", 66, 13)
URPM = Layer("urpm", 79, 20)
PNPID = Layer("pnp.dg", 82, 44)
BOUNDARY = Layer("prBoundary", 235, 4)

# label and pin purposes
LABELS = {
    "li1": Layer("li1.label", 67, 5),
    "met1": Layer("met1.label", 68, 5),
    "met2": Layer("met2.label", 69, 5),
    "met3": Layer("met3.label", 70, 5),
    "met4": Layer("met4.label", 71, 5),
}
PINS = {
    "li1": Layer("li1.pin", 67, 16),
    "met1": Layer("met1.pin", 68, 16),
    "met2": Layer("met2.pin", 69, 16),
    "met3": Layer("met3.pin", 70, 16),
    "met4": Layer("met4.pin", 71, 16),
}


@dataclass(frozen=True)
class Rule:
    name: str
    value_nm: int
    text: str


# periphery rules used by the generators, named as in the kit's rule deck
_RULES = [
    Rule("difftap.1", 150, "diff or tap width"),
    Rule("difftap.3", 270, "diff or tap spacing"),
    Rule("difftap.8", 180, "nwell enclosure of p+ diff"),
    Rule("difftap.9", 340, "n+ diff to nwell spacing"),
    Rule("difftap.10", 180, "nwell enclosure of n+ tap"),
    Rule("difftap.11", 130, "p+ tap to nwell spacing"),
    Rule("nwell.1", 840, "nwell width"),
    Rule("nwell.2a", 1270, "nwell spacing"),
    Rule("poly.1a", 150, "poly width"),
    Rule("poly.2", 210, "poly spacing"),
    Rule("poly.4", 75, "poly on field to diff spacing"),
    Rule("poly.5", 55, "poly on field to tap spacing"),
    Rule("poly.7", 250, "diff extension beyond gate"),
    Rule("poly.8", 130, "poly extension beyond diff"),
    Rule("licon.1", 170, "licon size"),
    Rule("licon.2", 170, "licon spacing"),
    Rule("licon.5a", 40, "diff enclosure of licon"),
    Rule("licon.5c", 60, "diff enclosure of licon, one of two adjacent sides"),
    Rule("licon.7", 120, "tap enclosure of licon, one of two adjacent sides"),
    Rule("licon.8", 50, "poly enclosure of licon"),
    Rule("licon.8a", 80, "poly enclosure of licon, one of two adjacent sides"),
    Rule("licon.11", 55, "diff licon to gate spacing"),
    Rule("licon.14", 190, "poly licon to diff spacing"),
    Rule("licon.15", 100, "npc enclosure of poly licon"),
    Rule("npc.1", 270, "npc width"),
    Rule("npc.2", 270, "npc spacing"),
    Rule("nsd.5a", 125, "implant enclosure of diff"),
    Rule("nsd.5b", 125, "implant enclosure of tap"),
    Rule("nsdm.2", 380, "implant width"),
    Rule("li.1", 170, "li width"),
    Rule("li.3", 170, "li spacing"),
    Rule("li.5", 80, "li enclosure of licon, two opposite sides"),
    Rule("li.6", 56100, "li area, nm2"),
    Rule("ct.1", 170, "mcon size"),
    Rule("ct.2", 190, "mcon spacing"),
    Rule("m1.1", 140, "met1 width"),
    Rule("m1.2", 140, "met1 spacing"),
    Rule("m1.4", 30, "met1 enclosure of mcon"),
    Rule("m1.5", 60, "met1 enclosure of mcon, two adjacent sides"),
    Rule("m1.6", 83000, "met1 area, nm2"),
    Rule("via.1a", 150, "via size"),
    Rule("via.2", 170, "via spacing"),
    Rule("via.4a", 55, "met1 enclosure of via"),
    Rule("via.5a", 85, "met1 enclosure of via, two adjacent sides"),
    Rule("m2.1", 140, "met2 width"),
    Rule("m2.2", 140, "met2 spacing"),
    Rule("m2.4", 55, "met2 enclosure of via"),
    Rule("m2.5", 85, "met2 enclosure of via, two adjacent sides"),
    Rule("m2.6", 67600, "met2 area, nm2"),
    Rule("via2.1a", 200, "via2 size"),
    Rule("via2.2", 200, "via2 spacing"),
    Rule("via2.4", 40, "met2 enclosure of via2"),
    Rule("via2.5", 85, "met3 enclosure of via2, two adjacent sides"),
    Rule("m3.1", 300, "met3 width"),
    Rule("m3.2", 300, "met3 spacing"),
    Rule("m3.4", 65, "met3 enclosure of via2"),
    Rule("via3.1", 200, "via3 size"),
    Rule("via3.2", 200, "via3 spacing"),
    Rule("via3.4", 60, "met3 enclosure of via3"),
    Rule("via3.5", 90, "met3 enclosure of via3, two adjacent sides"),
    Rule("m4.1", 300, "met4 width"),
    Rule("m4.2", 300, "met4 spacing"),
    Rule("m4.3", 65, "met4 enclosure of via3"),
    Rule("m4.4a", 240000, "met4 area, nm2"),
    Rule("m4.5b", 400, "met4 spacing to met4 wider than 3 um"),
    # MiM capacitor
    Rule("capm.1", 1000, "capm width"),
    Rule("capm.2a", 840, "capm spacing"),
    Rule("capm.2b", 1200, "spacing of bottom plates, capm grown by capm.3"),
    Rule("capm.3", 140, "met3 enclosure of capm"),
    Rule("capm.4", 140, "capm enclosure of via3"),
    Rule("capm.5", 140, "capm spacing to via3"),
    Rule("capm.8", 100, "capm spacing to via2"),
    Rule("capm.11", 1340, "capm spacing to met3 of another net, as Magic's deck holds it"),
    # precision poly resistor
    Rule("poly.9", 480, "poly resistor spacing to poly or diff"),
    Rule("urpm.1a", 1270, "urpm width"),
    Rule("urpm.2", 840, "urpm spacing"),
    Rule("rpm.3", 200, "urpm enclosure of the resistor's poly"),
    Rule("rpm.psdm", 110, "psdm enclosure of the resistor's poly"),
    Rule("rpm.npc", 95, "npc enclosure of the resistor's poly"),
    Rule("licon.1b", 190, "licon width on a resistor head"),
    Rule("licon.1c", 2000, "licon length on a resistor head"),
    Rule("rpm.head", 2080, "resistor head beyond the body, so that the contacted head extends it by 2.16 um"),
    Rule("rpm.licon", 710, "pitch of the licons across a wide resistor head"),
]
RULES = {rule.name: rule for rule in _RULES}


def rule(name):
    """Return a rule value in nm."""
    return RULES[name].value_nm


@dataclass(frozen=True)
class Device:
    model: str
    kind: str
    min_w: float
    max_w: float
    min_l: float


# kit devices that the generators draw
DEVICES = {
    "nfet_01v8": Device("sky130_fd_pr__nfet_01v8", "nmos", 0.42, 100.0, 0.15),
    "pfet_01v8": Device("sky130_fd_pr__pfet_01v8", "pmos", 0.42, 100.0, 0.15),
}


@dataclass(frozen=True)
class Resistor:
    model: str
    w: float
    min_l: float


@dataclass(frozen=True)
class Capacitor:
    model: str
    min_w: float
    max_w: float


@dataclass(frozen=True)
class Bipolar:
    model: str
    emitter: float


# passive and bipolar devices, with the sizes that the kit's models and extraction accept. A resistor body
# shorter than 0.51 um fails Magic's width rule, because its extraction takes 80 nm off each end.
RESISTORS = {
    f"res_xhigh_po_{name}": Resistor(f"sky130_fd_pr__res_xhigh_po_{name}", width, 0.51)
    for name, width in (("0p35", 0.35), ("0p69", 0.69), ("1p41", 1.41), ("2p85", 2.85), ("5p73", 5.73))
}
CAPACITORS = {"cap_mim_m3_1": Capacitor("sky130_fd_pr__cap_mim_m3_1", 2.0, 30.0)}
BIPOLARS = {
    "pnp_05v5_W0p68L0p68": Bipolar("sky130_fd_pr__pnp_05v5_W0p68L0p68", 0.68),
    "pnp_05v5_W3p40L3p40": Bipolar("sky130_fd_pr__pnp_05v5_W3p40L3p40", 3.40),
}
