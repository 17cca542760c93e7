"""Read static noise margin tests."""

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "snm.sp"
SCRIPT = ROOT / "benches" / "snm_square.py"
CELL = ROOT / "build" / "puf6t.spice"
CASES = ROOT / "tests" / "cases"
AGREE_MV = 5.0

# mirror the signoff .spiceinit
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*$", re.M)


def load_square():
    assert SCRIPT.is_file(), f"{SCRIPT} is missing"
    spec = importlib.util.spec_from_file_location("snm_square", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


snm_square = load_square()


def run_square(*arguments, env=None):
    command = [sys.executable, str(SCRIPT), *map(str, arguments)]
    print("running", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, timeout=60, env=env)
    print(result.stdout + result.stderr)
    return result


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


# run the deck at tt, 1.80 V, 27 C, without mismatch

@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    # check tools and inputs
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    assert DECK.is_file(), f"{DECK} is missing"
    assert CELL.is_file(), f"{CELL} is missing; run make first"
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    lib = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert lib.is_file(), f"{lib} is missing"

    # replace the deck title with a header
    folder = tmp_path_factory.mktemp("snm_tt")
    body = DECK.read_text().splitlines()[1:]
    header = [
        "* snm bench at tt, 1.80 V, 27 C (tests/test_snm.py)",
        f".lib {lib} tt",
        f".include {CELL}",
        ".param vdd=1.8",
        ".temp 27",
    ]
    (folder / "run.sp").write_text("\n".join(header + body) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)

    # run ngspice and check the log
    result = subprocess.run(
        [ngspice, "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300
    )
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    print(log[-2000:])
    assert result.returncode == 0, f"ngspice exited {result.returncode}"
    errors = [ln for ln in log.splitlines() if re.search(r"error", ln, re.I)]
    assert not errors, f"ngspice reported errors: {errors}"
    return folder, figures(log)


def test_deck_prints_figures(tt_run):
    _, fig = tt_run
    for name in ("snm_lobe1_mv", "snm_lobe2_mv", "read_snm_mv"):
        assert name in fig, f"the deck printed no {name}"
    assert fig["read_snm_mv"] == pytest.approx(min(fig["snm_lobe1_mv"], fig["snm_lobe2_mv"]))
    # A bistable cell has two positive lobes, and neither can exceed half the 1.8 V supply.
    assert 0 < fig["read_snm_mv"] < 900


def test_deck_writes_plain_curves(tt_run):
    folder, _ = tt_run
    q, qb = snm_square.read_curve(folder / snm_square.Q_FILE)
    assert q.min() == pytest.approx(0, abs=1e-3) and q.max() == pytest.approx(1.8, abs=1e-3)
    q, qb = snm_square.read_curve(folder / snm_square.QB_FILE)
    assert qb.min() == pytest.approx(0, abs=1e-3) and qb.max() == pytest.approx(1.8, abs=1e-3)


def test_deck_and_squares_agree(tt_run):
    folder, fig = tt_run
    lobe1, lobe2 = snm_square.snm_square(folder / snm_square.Q_FILE, folder / snm_square.QB_FILE)
    print(f"deck {fig['snm_lobe1_mv']:.3f} / {fig['snm_lobe2_mv']:.3f} mV, "
          f"squares {1000 * lobe1:.3f} / {1000 * lobe2:.3f} mV")
    assert abs(fig["read_snm_mv"] - 1000 * min(lobe1, lobe2)) <= AGREE_MV
    assert abs(fig["snm_lobe1_mv"] - 1000 * lobe1) <= AGREE_MV
    assert abs(fig["snm_lobe2_mv"] - 1000 * lobe2) <= AGREE_MV


def test_post_script_reads_signoff_dir(tt_run):
    # call it as the signoff post step does, with the run folder in $SIGNOFF_DIR
    folder, fig = tt_run
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = run_square(env=env)
    assert result.returncode == 0
    post = figures(result.stdout)
    assert abs(post["read_snm_square_mv"] - fig["read_snm_mv"]) <= AGREE_MV


# Ideal inverters give rectangular lobes with squares known by hand. Curve A
# (file _q) steps QB from VOH_A down to VOL_A at Q = Vm_A, and curve B (file _qb)
# steps Q from VOH_B down to VOL_B at QB = Vm_B. Each step is 2 nV wide.
#
#   lobe   rectangle                      side
#   Q=0    [VOL_B, Vm_A] x [Vm_B, VOH_A]  min(Vm_A - VOL_B, VOH_A - Vm_B)
#   Q=1    [Vm_A, VOH_B] x [VOL_A, Vm_B]  min(VOH_B - Vm_A, Vm_B - VOL_A)
#
#   case        VDD  Vm_A VOL_A VOH_A  Vm_B VOL_B VOH_B   lobe1              lobe2
#   ideal_sym   1.0  0.5  0     1.0    0.5  0     1.0     0.5                0.5
#   ideal_low1  1.8  0.7  0.1   1.8    0.9  0.2   1.8     min(0.5, 0.9)=0.5  min(1.1, 0.8)=0.8
#   ideal_low2  1.8  1.0  0.1   1.8    0.4  0.3   1.8     min(0.7, 1.4)=0.7  min(0.8, 0.3)=0.3
IDEAL = [
    ("ideal_sym", 500.0, 500.0),
    ("ideal_low1", 500.0, 800.0),
    ("ideal_low2", 700.0, 300.0),
]


# VDD and (Vm, VOL, VOH) of curves A and B
SHAPES = {
    "ideal_sym": (1.0, (0.5, 0.0, 1.0), (0.5, 0.0, 1.0)),
    "ideal_low1": (1.8, (0.7, 0.1, 1.8), (0.9, 0.2, 1.8)),
    "ideal_low2": (1.8, (1.0, 0.1, 1.8), (0.4, 0.3, 1.8)),
}


def write_curve(path, vdd, shape, forced_column):
    threshold, low, high = shape
    sweep = sorted({round(step / 1000, 9) for step in range(1001)} - {round(threshold / vdd, 9)}
                   | {threshold / vdd - 1e-9 / vdd, threshold / vdd + 1e-9 / vdd})
    lines = [" v-sweep           vq                vqb"]
    for point in sweep:
        forced = point * vdd
        read = high if forced < threshold else low
        q, qb = (forced, read) if forced_column == "vq" else (read, forced)
        lines.append(f" {point:.10e}  {q:.10e}  {qb:.10e}")
    path.write_text("\n".join(lines) + "\n")


def make_case(folder, name):
    vdd, curve_a, curve_b = SHAPES[name]
    q_file, qb_file = folder / f"snm_{name}_q.dat", folder / f"snm_{name}_qb.dat"
    write_curve(q_file, vdd, curve_a, "vq")
    write_curve(qb_file, vdd, curve_b, "vqb")
    return q_file, qb_file


@pytest.fixture
def case(tmp_path):
    return lambda name: make_case(tmp_path, name)


@pytest.mark.parametrize("name, lobe1_mv, lobe2_mv", IDEAL)
def test_ideal_lobes(case, name, lobe1_mv, lobe2_mv):
    lobe1, lobe2 = snm_square.snm_square(*case(name))
    assert 1000 * lobe1 == pytest.approx(lobe1_mv, abs=1e-3)
    assert 1000 * lobe2 == pytest.approx(lobe2_mv, abs=1e-3)


@pytest.mark.parametrize("name, lobe1_mv, lobe2_mv", IDEAL)
def test_ideal_smaller_lobe_printed(case, name, lobe1_mv, lobe2_mv):
    # ideal_low1 has the smaller lobe first and ideal_low2 has it second
    result = run_square(*case(name))
    assert result.returncode == 0
    fig = figures(result.stdout)
    assert fig["snm_square_lobe1_mv"] == pytest.approx(lobe1_mv, abs=1e-3)
    assert fig["snm_square_lobe2_mv"] == pytest.approx(lobe2_mv, abs=1e-3)
    assert fig["read_snm_square_mv"] == pytest.approx(min(lobe1_mv, lobe2_mv), abs=1e-3)


# reject faults without printing a figure

def test_missing_file(case):
    missing = CASES / "snm_missing_q.dat"
    assert not missing.exists()
    with pytest.raises(FileNotFoundError):
        snm_square.snm_square(missing, case("ideal_sym")[1])
    result = run_square(missing, case("ideal_sym")[1])
    assert result.returncode != 0
    assert not figures(result.stdout)


def test_missing_signoff_dir_files(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run_square(env=env)
    assert result.returncode != 0
    assert not figures(result.stdout)


def garble(path):
    lines = path.read_text().splitlines()
    lines[400] = lines[400].replace("1.0000000000e+00", "1.0000O00000e+00")
    path.write_text("\n".join(lines) + "\n")


def empty(path):
    path.write_text(path.read_text().splitlines()[0] + "\n")


@pytest.mark.parametrize("damage, match", [(garble, "not a number"), (empty, "0 points")])
def test_broken_curve(case, damage, match):
    broken, other = case("ideal_sym")
    damage(broken)
    with pytest.raises(ValueError, match=match):
        snm_square.snm_square(broken, other)
    result = run_square(broken, other)
    assert result.returncode != 0
    assert not figures(result.stdout)
    assert match in result.stderr
