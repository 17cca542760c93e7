"""Bitcell puf6t."""

from kutsel import tech
from kutsel.circuit import Circuit
from kutsel.draw import Drawing, licon_diff, licon_poly, mcon, via1, via2

NAME = "puf6t"
PORTS = ["BL", "BLB", "WL", "VDDA", "VSS", "Q", "QB"]
SIZES = {
    "pull_up": (0.42, 0.15),
    "pull_down": (0.64, 0.15),
    "access": (0.42, 0.15),
}

# cell pitch, nm
WIDTH = 2330
HEIGHT = 3620


def circuit(sizes=SIZES):
    cell = Circuit(NAME, list(PORTS))
    w, l = sizes["pull_up"]
    cell.mosfet("PU1", "pfet_01v8", "Q", "QB", "VDDA", "VDDA", w, l)
    cell.mosfet("PU2", "pfet_01v8", "QB", "Q", "VDDA", "VDDA", w, l)
    w, l = sizes["pull_down"]
    cell.mosfet("PD1", "nfet_01v8", "Q", "QB", "VSS", "VSS", w, l)
    cell.mosfet("PD2", "nfet_01v8", "QB", "Q", "VSS", "VSS", w, l)
    w, l = sizes["access"]
    cell.mosfet("PG1", "nfet_01v8", "BL", "WL", "Q", "VSS", w, l)
    cell.mosfet("PG2", "nfet_01v8", "BLB", "WL", "QB", "VSS", w, l)
    return cell


class _Half:
    """Draws each shape together with its image under rotation by 180 degrees."""

    def __init__(self, drawing):
        self.drawing = drawing

    def rect(self, layer, x0, y0, x1, y1):
        self.drawing.rect(layer, x0, y0, x1, y1)
        self.drawing.rect(layer, WIDTH - x1, HEIGHT - y1, WIDTH - x0, HEIGHT - y0)

    def apply(self, function, x, y, *args):
        function(self.drawing, x, y, *args)
        function(self.drawing, WIDTH - x, HEIGHT - y, *args)


def layout(layout=None):
    """Draw the cell; the lower half is drawn and rotated onto the upper half."""
    drawing = Drawing(NAME, layout)
    half = _Half(drawing)
    middle = HEIGHT // 2

    # pull-up band, shared with the mirrored row below
    half.rect(tech.NWELL, 0, 0, WIDTH, 840)
    half.rect(tech.DIFF, 565, 235, 1290, 655)
    half.rect(tech.PSDM, 565, 235, 1290, 655)
    half.apply(licon_diff, 690, 445)
    half.apply(licon_diff, 1165, 445, "x")

    # well tie
    half.rect(tech.TAP, 1560, 320, 1970, 570)
    half.rect(tech.NSDM, 1560, 255, 1970, 635)
    half.apply(licon_diff, 1765, 445, "x")
    half.rect(tech.LI, 1000, 360, 1930, 530)

    # substrate tie
    half.rect(tech.TAP, 1700, 970, 2195, 1220)
    half.rect(tech.PSDM, 1700, 905, 2195, 1285)
    half.apply(licon_diff, 1945, 1095, "x")

    # pull-down and access row
    half.rect(tech.DIFF, 135, 1490, 625, 1910)
    half.rect(tech.DIFF, 625, 1490, 1705, 2130)
    half.rect(tech.NSDM, 0, 1365, WIDTH, 2255)
    half.apply(licon_diff, 260, 1700)
    half.apply(licon_diff, 690, 1700)
    half.apply(licon_diff, 1165, middle)

    # gates: PU1 and PD1 share one poly line, which ends in the QB contact
    half.rect(tech.POLY, 875, 105, 1025, 2525)
    half.apply(licon_poly, 950, 2525)
    half.rect(tech.POLY, 400, 1095, 550, 2040)
    half.apply(licon_poly, 350, 1095)

    # storage node Q
    half.rect(tech.LI, 605, 280, 775, 1865)
    half.rect(tech.LI, 605, 1010, 1545, 1180)

    # bitline
    half.apply(mcon, 260, 1700)
    half.apply(via1, 260, 1700)
    half.rect(tech.MET2, 190, 0, 330, HEIGHT)

    # wordline
    half.apply(mcon, 350, 1095)
    half.rect(tech.MET1, 235, 935, 905, 1255)
    half.apply(via1, 745, 1095)
    half.rect(tech.MET2, 675, 1095, 815, middle)
    half.apply(via2, 745, middle)
    half.rect(tech.MET3, 0, middle - 185, WIDTH, middle + 185)

    # ground
    half.apply(mcon, 1165, middle)
    half.apply(mcon, 1945, 1095)
    half.rect(tech.MET1, 1050, 980, 1280, HEIGHT - 980)
    half.rect(tech.MET1, 1050, 950, 2090, 1270)
    half.apply(via1, 1650, 1110)
    half.apply(via2, 1650, 1110)
    half.rect(tech.MET3, 0, 925, WIDTH, 1295)

    # array supply
    half.apply(mcon, 1165, 445)
    half.apply(via1, 1165, 445)
    half.apply(via2, 1165, 430)
    half.rect(tech.MET2, 1095, 445, 1235, HEIGHT - 445)
    half.rect(tech.MET3, 0, 245, WIDTH, 615)

    # storage node landing pads for probes
    half.apply(mcon, 690, 1550)
    half.rect(tech.MET1, 575, 1405, 805, 1770)

    drawing.merge()

    # port labels
    drawing.label("met2", "BL", 260, 300)
    drawing.label("met2", "BLB", WIDTH - 260, HEIGHT - 300)
    drawing.label("met3", "WL", WIDTH // 2, middle)
    drawing.label("met3", "VDDA", WIDTH // 2, 445)
    drawing.label("met3", "VSS", WIDTH // 2, 1095)
    drawing.label("met1", "Q", 690, 1590)
    drawing.label("met1", "QB", WIDTH - 690, HEIGHT - 1590)
    return drawing
