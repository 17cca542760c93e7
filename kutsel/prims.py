"""Primitives built from the kit devices."""

from dataclasses import dataclass

from kutsel import tech
from kutsel.circuit import Circuit
from kutsel.draw import Drawing, LayoutError, mcon, tap, via1, via2

TAP_ROW = "tap_row"
TAP_ROW_PORTS = ["VDDA", "VSS"]


@dataclass(frozen=True)
class TapRowPlan:
    """Heights of a tap row in nm, measured from its outer edge; the inner edge abuts the cell rows."""

    height: int = 1800
    well_bottom: int = 700
    ntap: tuple = (1150, 1400)
    ptap: tuple = (320, 570)
    vdda_rail: tuple = (1090, 1460)
    vss_rail: tuple = (260, 630)
    vdda_met1: tuple = (1160, 1390)
    vss_met1: tuple = (330, 560)

    @property
    def vdda_y(self):
        return sum(self.vdda_rail) // 2

    @property
    def vss_y(self):
        return sum(self.vss_rail) // 2


TAP_PLAN = TapRowPlan()


def tap_row_circuit(name=TAP_ROW):
    # The ties are wires to LVS, so the row holds no device
    return Circuit(name, list(TAP_ROW_PORTS))


def tap_row(width, stacks, name=TAP_ROW, layout=None, plan=TAP_PLAN):
    """A row of n-well and substrate ties with VDDA and VSS rails on met1 and met3.

    The row abuts the n-well band along the edge of a bitcell row at its upper edge. stacks lists
    the x positions of the via stacks from each tie up to its met3 rail, which must lie clear of
    any met2 that crosses the row."""
    margin = tech.rule("difftap.10")
    if width % tech.GRID_NM or width < 2 * margin + 2 * tech.rule("licon.7") + tech.rule("licon.1"):
        raise LayoutError(f"a tap row of {width} nm is too narrow or off the grid")
    if not stacks:
        raise LayoutError("a tap row needs at least one via stack")
    pad = tech.rule("via2.1a") // 2 + tech.rule("via2.5")
    for x in stacks:
        if not pad <= x <= width - pad:
            raise LayoutError(f"via stack at {x} nm lies outside the tap row of {width} nm")

    drawing = Drawing(name, layout)
    top = plan.height

    # n-well from the abutting band down past the well tie
    drawing.rect(tech.NWELL, 0, plan.well_bottom, width, top)
    tap(drawing, "ntap", margin, plan.ntap[0], width - margin, plan.ntap[1])
    tap(drawing, "ptap", margin, plan.ptap[0], width - margin, plan.ptap[1])

    # rails
    drawing.rect(tech.MET1, 0, plan.vdda_met1[0], width, plan.vdda_met1[1])
    drawing.rect(tech.MET1, 0, plan.vss_met1[0], width, plan.vss_met1[1])
    drawing.rect(tech.MET3, 0, plan.vdda_rail[0], width, plan.vdda_rail[1])
    drawing.rect(tech.MET3, 0, plan.vss_rail[0], width, plan.vss_rail[1])

    # via stacks from each tie to its met3 rail
    for x in stacks:
        for y in (sum(plan.ntap) // 2, sum(plan.ptap) // 2):
            mcon(drawing, x, y, "x")
            via1(drawing, x, y)
            via2(drawing, x, y)
    drawing.merge()
    return drawing
