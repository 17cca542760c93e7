#!/usr/bin/env python3
"""Fingerprint figures from exported power-up states."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kutsel import spice  # noqa: E402
from kutsel.fingerprint import states  # noqa: E402
from kutsel.fingerprint.states import FIGURES  # noqa: E402

AGREE = states.AGREE


class CheckError(RuntimeError):
    pass


def printed(folder):
    """Return the figures that the bench printed in one run."""
    path = folder / "command.log"
    try:
        found = spice.figures(path.read_text())
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error}") from error
    values = {}
    for name in FIGURES:
        if len(found.get(name, [])) != 1:
            raise CheckError(f"{path} gives {len(found.get(name, []))} values of {name}, where one is needed")
        values[name] = found[name][0]
    return values


def form(folder):
    """Fail a run that was not made on the bench form that its table's steps were chosen on.

    The bench writes form.txt with its netlist digest and supply source and
    the table's; a missing or garbled file, or another form, raises.
    """
    path = folder / "form.txt"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error}") from error
    names = ("netlist_sha256", "table_netlist_sha256", "supply", "table_supply", "form")
    fields = {}
    for line in lines:
        if not line.strip():
            continue
        key, _, value = line.partition(" = ")
        if not _ or key.strip() not in names or key.strip() in fields:
            raise CheckError(f"{path}: unexpected line {line!r}")
        fields[key.strip()] = value.strip()
    missing = [name for name in names if name not in fields]
    if missing:
        raise CheckError(f"{path}: no {', '.join(missing)}")
    same = fields["netlist_sha256"] == fields["table_netlist_sha256"] and fields["supply"] == fields["table_supply"]
    if fields["form"] not in ("held", "other") or (fields["form"] == "held") != same:
        raise CheckError(f"{path}: form {fields['form']!r} does not follow from the lines above it")
    if not same:
        apart = [name for name in ("netlist_sha256", "supply") if fields[name] != fields[f"table_{name}"]]
        raise CheckError(f"the run's {' and '.join(apart)} differ from those the table's NT and tmax were chosen on "
                         "(studies/bench_steps.py reruns the step and flip tests on the new form)")


def runs(paths):
    """Expand each path into run folders: a folder with power-up states, or one whose subfolders hold them."""
    found = []
    for path in map(Path, paths):
        if (path / "powerup_1.txt").is_file():
            found.append(path)
            continue
        inner = sorted(child for child in path.glob("*") if (child / "powerup_1.txt").is_file())
        if not inner:
            raise CheckError(f"{path} holds no run with exported power-up states")
        found += inner
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Recompute the fingerprint figures of bench runs from their "
                                                 "exported power-up states and compare them with what the bench printed.")
    parser.add_argument("paths", nargs="+", help="run folders, or folders of run folders")
    args = parser.parse_args(argv)

    try:
        folders = runs(args.paths)
    except CheckError as error:
        print(f"fingerprint states: {error}", file=sys.stderr)
        return 1
    failed = 0
    for folder in folders:
        try:
            bench = printed(folder)
            again, _ = states.recompute(folder)
            form(folder)
        except (CheckError, states.FingerprintError) as error:
            print(f"FAIL {folder.name}: {error}")
            failed += 1
            continue
        apart = [name for name in FIGURES if abs(bench[name] - again[name]) > AGREE]
        words = ", ".join(f"{name} {bench[name]:g} / {again[name]:g}" for name in FIGURES)
        print(f"{'FAIL' if apart else 'ok'} {folder.name}: printed / recomputed {words}")
        failed += bool(apart)
    print(f"{len(folders) - failed} of {len(folders)} runs agree")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
