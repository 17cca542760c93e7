#!/usr/bin/env python3
"""Fingerprint figures from exported power-up states."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kutsel import fingerprint, spice  # noqa: E402
from kutsel.fingerprint import FIGURES  # noqa: E402

AGREE = fingerprint.AGREE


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
            again, _ = fingerprint.recompute(folder)
        except (CheckError, fingerprint.FingerprintError) as error:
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
