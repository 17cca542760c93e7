#!/usr/bin/env python3
"""Noise density of puf6t at its trip point."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "checks"))

import noise_table  # noqa: E402
from kutsel import spice  # noqa: E402
from kutsel.fingerprint import noise  # noqa: E402

CELL = ROOT / "build" / "puf6t.spice"
TABLES = ROOT / "studies" / "noise"
STEP_V = 0.025
# frequency sweep of each .noise, 10 points a decade
F_START = 1.0
F_STOP = 1e11
POINTS_PER_DECADE = 10
# VDDA at which the nominal cell resolves on the 10 us ramp, read from single power-ups of the cell study
DECIDES = {"tt": 0.60, "ss": 0.35, "ff": 0.80}
# band in which flicker is weighed against the white floor
BAND_HZ = (1e5, 1e8)
# NT, the solver's largest step (None for ngspice's own) and the end of a power-up at each corner. NT and tmax
# were chosen by the step test and the flip test of studies/bench_steps.py on the bench form below; the cell
# study keeps its reference, NT = 4 ns with ngspice's own step, and takes only the end voltage
SETTINGS = {
    "tt": (128e-9, 32e-9, 0.85),
    "ss": (128e-9, 128e-9, 0.6),
    "ff": (64e-9, 4e-9, 1.0),
}
# the bench form on which studies/bench_steps.py chose NT and tmax: the SHA-256 of the puf8x8 subcircuit of
# the extracted netlist, from .subckt to .ends (benches/fingerprint.py, netlist_digest), and the linear ramp
# of noise.ramp_source
FORM_NETLIST = "89b4a97925916c30bc9b2135a56baa3adf8392ffd09be841b2dc2d34dd191241"


def supplies(vdd):
    """Return VDDA from 0 V to the corner's supply in equal steps."""
    count = int(round(vdd / STEP_V))
    grid = [round(index * STEP_V, 4) for index in range(count + 1) if index * STEP_V < vdd - 1e-9]
    return grid + [vdd]


def deck(corner, grid, cell=CELL):
    """Hold Q and QB at the trip point for each VDDA and read the noise current into Q."""
    lines = spice.header(f"puf6t noise at the trip point, {corner.name}", corner, [cell])
    lines += [
        "Xdut 0 0 0 vdda 0 q qb puf6t",
        "Vdd vdda 0 0",
        "Vm m 0 0",
        "Vq m q 0",
        "Vqb m qb 0",
        "Hout out 0 Vq 1",
        "Vin in 0 dc 0 ac 1",
        "Rin in 0 1k",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, vdda in enumerate(grid):
        lines.append(f"alter vdd dc={vdda:g}")
        if vdda > 0:
            lines += [
                f"dc vm 0 {vdda:g} {vdda / 4000:g}",
                "meas dc vtrip when i(vq)=0",
                "echo trip_v = $&vtrip",
                "alter vm dc=$&vtrip",
            ]
        else:
            lines += ["echo trip_v = 0", "alter vm dc=0"]
        lines += [
            f"noise v(out) vin dec {POINTS_PER_DECADE} {F_START:g} {F_STOP:g}",
            f"setplot noise{2 * index + 1}",
            "let density = onoise_spectrum^2",
            f"wrdata spectrum_{index}.dat density",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def fit_floor(frequency, density):
    """Split a spectrum into white, flicker and rising parts.

    S(f) = W + K / f^a + H f^2 is fitted on relative error for each a in 0.5 to
    1.5, and the best fit gives the white floor W and the flicker corner
    (K / W)^(1/a), where flicker equals the floor.
    """
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if frequency.size < 10 or np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise ValueError("a spectrum needs at least 10 positive finite points")
    best = None
    target = np.ones_like(frequency)
    for slope in np.arange(0.5, 1.5001, 0.01):
        basis = np.stack([np.ones_like(frequency), frequency ** -slope, frequency ** 2], axis=1) / density[:, None]
        scale = np.linalg.norm(basis, axis=0)
        basis = basis / scale

        # least squares with every coefficient at or above zero, by trying each set of terms
        for terms in ((0, 1, 2), (0, 1), (0, 2), (1, 2), (0,), (1,), (2,)):
            columns = list(terms)
            solved, *_ = np.linalg.lstsq(basis[:, columns], target, rcond=None)
            if np.any(solved < 0):
                continue
            coefficients = np.zeros(3)
            coefficients[columns] = solved
            residual = float(np.sum((basis @ coefficients - target) ** 2))
            if best is None or residual < best[0]:
                best = (residual, slope, coefficients / scale)
    _, slope, (white, flicker, _) = best
    if white <= 0:
        # take the least density, an upper bound of the floor, where no flat part shows
        print(f"noise_sizing: no white part in the fit, taking the least density {density.min():.4g}", flush=True)
        white = float(density.min())
    corner = (flicker / white) ** (1 / slope) if flicker > 0 else 0.0
    return float(white), float(corner), float(slope)


def flicker_share(corner_hz, slope, low, high):
    """Integrate (corner / f)^slope over a band, as a share of the white power there."""
    if corner_hz <= 0:
        return 0.0
    if abs(slope - 1) < 1e-9:
        flicker = corner_hz * math.log(high / low)
    else:
        flicker = corner_hz ** slope * (high ** (1 - slope) - low ** (1 - slope)) / (1 - slope)
    return flicker / (high - low)


def crossing_corner(frequency, density, white):
    """Find where the spectrum falls through twice its floor, a second estimate of the flicker corner."""
    frequency = np.asarray(frequency, float)
    excess = np.asarray(density, float) - 2 * white
    for index in range(1, len(frequency)):
        if excess[index - 1] > 0 >= excess[index]:
            low, high = np.log(frequency[index - 1]), np.log(frequency[index])
            return float(np.exp(low + (high - low) * excess[index - 1] / (excess[index - 1] - excess[index])))
    return None


def read_spectrum(path):
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    if rows.shape[1] != 2:
        raise ValueError(f"{path}: expected frequency and density columns")
    return rows[:, 0], rows[:, 1]


def size_corner(corner, folder, cell=CELL):
    grid = supplies(corner.vdd)
    log = spice.run(deck(corner, grid, cell), folder)
    trips = spice.figures(log).get("trip_v", [])
    if len(trips) != len(grid):
        raise spice.SpiceError(f"{folder}: {len(trips)} trip voltages for {len(grid)} supplies")
    points = []
    slopes = []
    for index, (vdda, trip) in enumerate(zip(grid, trips)):
        frequency, density = read_spectrum(folder / f"spectrum_{index}.dat")
        white, corner_hz, slope = fit_floor(frequency, density)
        points.append(noise.Point(vdda, trip, white, corner_hz))
        slopes.append(slope)

    # weigh flicker at the decision
    decides = min(grid, key=lambda vdda: abs(vdda - DECIDES[corner.name]))
    index = grid.index(decides)
    ratio = flicker_share(points[index].flicker_corner, slopes[index], *BAND_HZ)
    print(f"noise_sizing: {corner.name} at {decides:g} V: flicker corner {points[index].flicker_corner:.4g} Hz, "
          f"slope {slopes[index]:.2f}, flicker over white power from {BAND_HZ[0]:g} to {BAND_HZ[1]:g} Hz "
          f"{ratio:.2e}", flush=True)
    # estimate the flicker corner again from the spectrum
    for vdda in (grid[-1], 0.45):
        index = grid.index(vdda)
        frequency, density = read_spectrum(folder / f"spectrum_{index}.dat")
        second = crossing_corner(frequency, density, points[index].density)
        print(f"noise_sizing: {corner.name} at {vdda:g} V: flicker corner {points[index].flicker_corner:.4g} Hz "
              f"from the fit, {second if second is None else f'{second:.4g}'} Hz where S(f) = 2 S", flush=True)
    fitted = [slope for slope, point in zip(slopes, points) if point.flicker_corner > 0]
    notes = [
        f"kit_a2_hz is the white floor W of a fit W + K/f^a + H f^2 to the kit's .noise from {F_START:g} Hz to "
        f"{F_STOP:g} Hz,",
        "with Q and QB held at the trip voltage by 0 V sources. The flicker corner is where K/f^a = W.",
        f"The flicker slope a ranged from {min(fitted):.2f} to {max(fitted):.2f} where flicker was found.",
        "shot_a2_hz is 2 q (I_PD + I_PU), the shot noise of the drain currents of PD1 and PU1 that the kit's",
        "BSIM4 model gives at an operating point with Q and QB at the same trip voltage.",
        "density_a2_hz, which the noise sources take, is the greater of the two up to end_vdda_v, and raised is 1",
        "where that is the floor. Above end_vdda_v it is the kit's value, because there the devices conduct beyond",
        "weak inversion, where 2 q I does not bound the channel noise, and no power-up reaches those supplies.",
    ]
    kit = noise.Table(corner.name, corner.process, corner.vdd, corner.temp, points, notes, *SETTINGS[corner.name],
                      FORM_NETLIST, noise.ramp_source(corner.vdd))
    return shot_floor(kit, folder / "floor", cell)


def shot_floor(table, folder, cell=CELL):
    """Raise the densities of a table to at least 2 q (I_PD + I_PU) at its trip point, up to its end voltage."""
    found = noise_table.operating_points(table, cell, folder, [point.vdda for point in table.points])
    points = [noise.raise_to_floor(point, 2 * noise.ELECTRON * (abs(op.id_n) + abs(op.id_p)), table.end_vdda)
              for point, op in zip(table.points, found)]
    return replace(table, points=points)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the power-up noise from .noise at the trip point.")
    parser.add_argument("--corners", default="tt,ss,ff", help="comma-separated corner names")
    parser.add_argument("--cell", default=str(CELL), help="netlist of puf6t")
    parser.add_argument("--out", default=str(TABLES), help="folder for the tables")
    parser.add_argument("--work", default=str(ROOT / "build" / "study" / "noise_sizing"))
    parser.add_argument("--jobs", type=int, default=3)
    options = parser.parse_args(argv)

    # check inputs before any run
    known = spice.corners()
    names = [name for name in options.corners.split(",") if name]
    unknown = [name for name in names if name not in known]
    if unknown or not names:
        print(f"noise_sizing: unknown corner {unknown}; known: {', '.join(known)}", file=sys.stderr)
        return 2
    if not Path(options.cell).is_file():
        print(f"noise_sizing: {options.cell} is missing; run make first", file=sys.stderr)
        return 2

    # size each corner in its own folder
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)

    def one(name):
        print(f"noise_sizing: {name} started", flush=True)
        table = size_corner(known[name], Path(options.work) / name, options.cell)
        path = out / f"{name}.tsv"
        noise.write_table(table, path, "studies/noise_sizing.py")
        print(f"noise_sizing: {name} done, {len(table.points)} points, wrote {path}", flush=True)
        return table

    with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        tables = list(pool.map(one, names))
    for table in tables:
        top = table.points[-1]
        raised = [point.vdda for point in table.points if point.raised]
        span = f"raised from {raised[0]:g} to {raised[-1]:g} V" if raised else "raised nowhere"
        above = [point.vdda for point in table.points if point.shot > point.kit and not point.raised]
        if above:
            most = max(point.shot / point.kit for point in table.points if not point.raised)
            span += f", floor over the kit's value from {above[0]:g} V, by up to {most:.3g} times, not applied"
        print(f"{table.corner}: S = {top.density:.3e} A2/Hz at {top.vdda:g} V, "
              f"flicker corner {top.flicker_corner:.3g} Hz, {span}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
