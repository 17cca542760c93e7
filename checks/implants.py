#!/usr/bin/env python3
# Source and drain implants against the kit's n/psd rules

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from checks import gds  # noqa: E402
from checks.verdict import finish  # noqa: E402

# GDS layers of the kit
DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)

# the kit's periphery rules, um and um2
ENCLOSURE_UM = 0.125     # n/psd.5a of diff, n/psd.5b of tap, except at a butting edge
SPACING_UM = 0.130       # n/psd.7, implant to diff or tap of the other type, except at a butting edge
NSDM_AREA_UM2 = 0.265    # nsd.10a
PSDM_AREA_UM2 = 0.255    # psd.10b

PLACES_SHOWN = 3


class InputError(Exception):
    pass


def read_cell(path):
    """The merged diff, tap and implant regions of the one top cell of a GDS file, and its database unit."""
    layout = gds.read(path, InputError)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path} holds {len(tops)} top cells, not one")
    top = tops[0]
    if top.bbox().empty():
        raise InputError(f"{path}: cell {top.name} holds no shapes")

    regions = {}
    for name, (number, datatype) in (("diff", DIFF), ("tap", TAP), ("nsdm", NSDM), ("psdm", PSDM)):
        index = layout.find_layer(number, datatype)
        region = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    return top.name, layout.dbu, regions


def violations(regions, dbu):
    """Every broken rule with the region that breaks it, in database units."""
    enclosure = round(ENCLOSURE_UM / dbu)
    spacing = round(SPACING_UM / dbu)
    diff, tap = regions["diff"], regions["tap"]
    difftap = (diff + tap).merged()
    found = {}

    # enclosure and spacing of each implant, leaving out the edges where the two types butt
    for prefix, implant, other in (("nsd", regions["nsdm"], regions["psdm"]),
                                   ("psd", regions["psdm"], regions["nsdm"])):
        own = difftap & implant
        opposite = difftap & other
        butting = own.edges() & opposite.edges()
        free = own.edges() - butting
        of_diff = free & (diff & implant).edges()
        of_tap = free - of_diff
        found[f"{prefix}.5a"] = of_diff.extended_out(enclosure) - implant
        found[f"{prefix}.5b"] = of_tap.extended_out(enclosure) - implant
        found[f"{prefix}.7"] = (opposite.edges() - butting).extended_out(spacing) & implant

    # both implants, or none, over diff or tap
    found["n/psd.8"] = difftap & regions["nsdm"] & regions["psdm"]
    found["n/psd.9"] = difftap - regions["nsdm"] - regions["psdm"]

    # implant areas
    for rule, implant, least in (("nsd.10a", regions["nsdm"], NSDM_AREA_UM2),
                                 ("psd.10b", regions["psdm"], PSDM_AREA_UM2)):
        least_dbu2 = least / dbu ** 2
        found[rule] = kdb.Region([polygon for polygon in implant.each() if polygon.area() < least_dbu2 - 0.5])
    return {rule: region for rule, region in found.items() if not region.is_empty()}


def places(region, dbu):
    """Centres of the marker shapes in um, as text, sorted from the lower left."""
    centres = sorted((box.center().y * dbu, box.center().x * dbu) for box in (p.bbox() for p in region.each()))
    return [f"({x:.3f}, {y:.3f})" for y, x in centres]


def check_file(path):
    """Print the rules that a GDS file breaks and return their names; None where it holds no diff or tap."""
    name, dbu, regions = read_cell(path)
    if (regions["diff"] + regions["tap"]).is_empty():
        print(f"implants: {name}: no diff or tap, nothing to judge", flush=True)
        return None
    broken = violations(regions, dbu)
    if not broken:
        shapes = (regions["diff"] + regions["tap"]).merged().count()
        print(f"implants: {name}: clean, {shapes} diff and tap shapes", flush=True)
    for rule, region in sorted(broken.items()):
        found = places(region, dbu)
        more = f" and {len(found) - PLACES_SHOWN} more" if len(found) > PLACES_SHOWN else ""
        print(f"implants: {name}: {rule}: {len(found)} at {', '.join(found[:PLACES_SHOWN])}{more}", flush=True)
    return sorted(broken)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check the source and drain implants of layouts against the kit's n/psd rules.")
    parser.add_argument("cells", nargs="+", help="cells to check, such as pair_n")
    parser.add_argument("--gds-dir", type=Path, default=ROOT / "build", help="folder of CELL.gds (default build)")
    arguments = parser.parse_args(argv)

    failed = []
    broken = []
    for cell in arguments.cells:
        try:
            rules = check_file(arguments.gds_dir / f"{cell}.gds")
        except InputError as error:
            print(f"implants: ERROR: {cell}: {error}", file=sys.stderr, flush=True)
            broken.append(cell)
            continue
        if rules:
            failed.append(f"{cell} ({', '.join(rules)})")
    return finish("implants", len(arguments.cells), broken, failed)


if __name__ == "__main__":
    sys.exit(main())
