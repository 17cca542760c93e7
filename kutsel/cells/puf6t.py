"""Bitcell puf6t."""

from kutsel import tech
from kutsel.circuit import Circuit
from kutsel.draw import Drawing, licon_diff, licon_poly, mcon, tap, via1, via2

NAME = "puf6t"
PORTS = ["BL", "BLB", "WL", "VDDA", "VSS", "Q", "QB"]
DUMMY = "puf6t_dummy"
DUMMY_PORTS = ["BL", "BLB", "VDDA", "VSS"]
SIZES = {
    "pull_up": (0.42, 0.15),
    "pull_down": (0.64, 0.15),
    "access": (0.42, 0.15),
}

# cell pitch, nm
WIDTH = 2330
HEIGHT = 3620


def circuit(sizes=SIZES):
    return _latch(Circuit(NAME, list(PORTS)), sizes, wordline="WL", supply="VDDA")


def dummy_circuit(sizes=SIZES):
    """The edge cell of an array: the same devices with the gates of the access pair and the latch supply at VSS."""
    return _latch(Circuit(DUMMY, list(DUMMY_PORTS)), sizes, wordline="VSS", supply="VSS")


def _latch(cell, sizes, wordline, supply):
    w, l = sizes["pull_up"]
    cell.mosfet("PU1", "pfet_01v8", "Q", "QB", supply, "VDDA", w, l)
    cell.mosfet("PU2", "pfet_01v8", "QB", "Q", supply, "VDDA", w, l)
    w, l = sizes["pull_down"]
    cell.mosfet("PD1", "nfet_01v8", "Q", "QB", "VSS", "VSS", w, l)
    cell.mosfet("PD2", "nfet_01v8", "QB", "Q", "VSS", "VSS", w, l)
    w, l = sizes["access"]
    cell.mosfet("PG1", "nfet_01v8", "BL", wordline, "Q", "VSS", w, l)
    cell.mosfet("PG2", "nfet_01v8", "BLB", wordline, "QB", "VSS", w, l)
    return cell


def layout(layout=None, labels=True):
    """Draw the cell; the lower half is drawn and rotated onto the upper half."""
    return _draw(Drawing(NAME, layout), dummy=False, labels=labels)


def dummy_layout(layout=None):
    """Draw the dummy, which differs from the cell only in four places of each half.

    The wordline rail passes over it unconnected, and its wordline gates and latch supply are tied to
    VSS, so nothing in it switches at power-up. Its well tie is cut from the latch supply, because the
    well is shared with the active rows and must stay at VDDA."""
    return _draw(Drawing(DUMMY, layout), dummy=True, labels=False)


def _draw(drawing, dummy, labels):
    middle = HEIGHT // 2

    # pull-up band, shared with the mirrored row below
    drawing.rect(tech.NWELL, 0, 0, WIDTH, 840)
    drawing.rect(tech.DIFF, 565, 235, 1290, 655)
    licon_diff(drawing, 690, 445)
    licon_diff(drawing, 1165, 445, "x")

    # well tie
    tap(drawing, "ntap", 1560, 320, 1970, 570)
    if not dummy:
        drawing.rect(tech.LI, 1000, 360, 1930, 530)

    # substrate tie
    tap(drawing, "ptap", 1700, 970, 2195, 1220)

    # One p implant sheet over the pull-up and the substrate tie, in an L round the well tie's implant. It
    # encloses both by at least 125 nm, stays 130 nm from the well tie and 145 nm from the n diffusion, and
    # runs to the cell edges, where it merges with the mirrored neighbours' sheets.
    drawing.rect(tech.PSDM, 440, 0, 1425, 1345)
    drawing.rect(tech.PSDM, 1425, 700, WIDTH, 1345)

    # pull-down and access row
    drawing.rect(tech.DIFF, 135, 1490, 625, 1910)
    drawing.rect(tech.DIFF, 625, 1490, 1705, 2130)
    drawing.rect(tech.NSDM, 0, 1365, WIDTH, 2255)
    licon_diff(drawing, 260, 1700)
    licon_diff(drawing, 690, 1700)
    licon_diff(drawing, 1165, middle)

    # gates: PU1 and PD1 share one poly line, which ends in the QB contact
    drawing.rect(tech.POLY, 875, 105, 1025, 2525)
    licon_poly(drawing, 950, 2525)
    drawing.rect(tech.POLY, 400, 1095, 550, 2040)
    licon_poly(drawing, 350, 1095)

    # storage node Q
    drawing.rect(tech.LI, 605, 280, 775, 1865)
    drawing.rect(tech.LI, 605, 1010, 1545, 1180)

    # bitline
    mcon(drawing, 260, 1700)
    via1(drawing, 260, 1700)
    drawing.rect(tech.MET2, 190, 0, 330, HEIGHT)

    # wordline
    mcon(drawing, 350, 1095)
    drawing.rect(tech.MET1, 235, 935, 905, 1255)
    via1(drawing, 745, 1095)
    drawing.rect(tech.MET2, 675, 1095, 815, middle)
    if not dummy:
        via2(drawing, 745, middle)
    drawing.rect(tech.MET3, 0, middle - 185, WIDTH, middle + 185)

    # ground
    mcon(drawing, 1165, middle)
    mcon(drawing, 1945, 1095)
    drawing.rect(tech.MET1, 1050, 980, 1280, HEIGHT - 980)
    drawing.rect(tech.MET1, 1050, 950, 2090, 1270)
    via1(drawing, 1650, 1110)
    via2(drawing, 1650, 1110)
    drawing.rect(tech.MET3, 0, 925, WIDTH, 1295)
    if dummy:
        drawing.rect(tech.MET1, 905, 950, 1050, 1255)

    # array supply
    mcon(drawing, 1165, 445)
    via1(drawing, 1165, 445)
    if not dummy:
        via2(drawing, 1165, 430)
    drawing.rect(tech.MET2, 1095, 445, 1235, HEIGHT - 445)
    drawing.rect(tech.MET3, 0, 245, WIDTH, 615)

    # storage node landing pads for probes
    mcon(drawing, 690, 1550)
    drawing.rect(tech.MET1, 575, 1405, 805, 1770)

    drawing.symmetrize(WIDTH, HEIGHT)

    # dummy latch supply to the ground strap, at the centre of the cell
    if dummy:
        via1(drawing, WIDTH // 2, middle)
    drawing.merge()
    if not labels:
        return drawing

    # port labels
    drawing.label("met2", "BL", 260, 300)
    drawing.label("met2", "BLB", WIDTH - 260, HEIGHT - 300)
    drawing.label("met3", "WL", WIDTH // 2, middle)
    drawing.label("met3", "VDDA", WIDTH // 2, 445)
    drawing.label("met3", "VSS", WIDTH // 2, 1095)
    drawing.label("met1", "Q", 690, 1590)
    drawing.label("met1", "QB", WIDTH - 690, HEIGHT - 1590)
    return drawing
