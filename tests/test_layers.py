"""Import order of the library's layers."""

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "kutsel"

# layout layers, each importing only those before it
LAYOUT = ("tech", "circuit", "draw", "grids", "prims", "cells", "arrays", "blocks", "export", "cli")
# characterisation, which imports no layout layer
MODEL = ("spice", "fingerprint")
# helpers, which import no other part of the library
HELPERS = ("scripts",)

# Primitive.write imports kutsel.export inside the method, so a primitive placed in a larger design
# never loads the file output that lies below it. No other import against the order is allowed.
EXCEPTIONS = {("kutsel.prims", "Primitive.write", "export")}


def module_name(path):
    parts = list(path.relative_to(PACKAGE.parent).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def layer_of(name):
    parts = name.split(".")
    return parts[1] if len(parts) > 1 and parts[0] == "kutsel" else None


def imported(node, package):
    """The modules that an import statement names, as dotted names."""
    if isinstance(node, ast.Import):
        return [alias.name for alias in node.names]
    if node.level:
        base = package.split(".")[:len(package.split(".")) - node.level + 1]
        source = ".".join(base + ([node.module] if node.module else []))
    else:
        source = node.module or ""
    if source == "kutsel":
        return [f"kutsel.{alias.name}" for alias in node.names]
    return [source]


def imports(source, package):
    """Every import of the source as (dotted name, enclosing function or class path)."""
    found = []

    def visit(node, scope):
        for child in ast.iter_child_nodes(node):
            if isinstance(child, (ast.Import, ast.ImportFrom)):
                found.extend((name, ".".join(scope)) for name in imported(child, package))
            inner = scope + [child.name] if isinstance(child, (ast.FunctionDef, ast.AsyncFunctionDef,
                                                                ast.ClassDef)) else scope
            visit(child, inner)

    visit(ast.parse(source), [])
    return found


def violations(source, module, package=None):
    """Imports of `module` that break the layer order, as readable lines."""
    package = package or module.rpartition(".")[0]
    own = layer_of(module)
    known = LAYOUT + MODEL + HELPERS
    if own is not None and own not in known:
        return [f"{module} lies in no layer"]

    found = []
    for name, scope in imports(source, package):
        target = layer_of(name)
        if target is None or target == own or target not in known:
            continue
        if (module, scope, target) in EXCEPTIONS:
            continue
        where = f"{module}{' in ' + scope if scope else ''} imports {name}"
        if own is None or own in HELPERS:
            found.append(f"{where}, but a helper imports no other part of the library")
        elif own in LAYOUT and target not in LAYOUT:
            found.append(f"{where}, but a layout layer imports only layout layers")
        elif own in LAYOUT and LAYOUT.index(target) > LAYOUT.index(own):
            found.append(f"{where}, which lies below the layout layer {own}")
        elif own in MODEL and target in LAYOUT:
            found.append(f"{where}, a layout layer")
    return found


def test_every_module_keeps_its_layer():
    paths = sorted(PACKAGE.rglob("*.py"))
    assert paths
    found = []
    for path in paths:
        module = module_name(path)
        package = module if path.name == "__init__.py" else module.rpartition(".")[0]
        broken = violations(path.read_text(), module, package)
        print(f"{module}: {len(broken)} imports against the layer order")
        found += broken
    assert not found, "\n".join(found)


def test_the_named_exception_holds():
    source = "class Primitive:\n    def write(self, path):\n        from kutsel import export\n"
    assert violations(source, "kutsel.prims") == []


@pytest.mark.parametrize("module, source", [
    ("kutsel.arrays", "from kutsel.fingerprint import bit_index, storage_nets\n"),
    ("kutsel.arrays", "from kutsel.fingerprint.states import storage_nets\n"),
    ("kutsel.tech", "from kutsel import draw\n"),
    ("kutsel.cells.puf6t", "from kutsel.cli import main\n"),
    ("kutsel.grids", "import kutsel.spice\n"),
    ("kutsel.prims", "from kutsel import export\n"),
    ("kutsel.prims", "class Primitive:\n    def netlist(self):\n        from kutsel import export\n"),
    ("kutsel.arrays", "def write():\n    from kutsel import export\n"),
    ("kutsel.fingerprint.states", "import kutsel.grids\n"),
    ("kutsel.fingerprint.noise", "def nodes():\n    from kutsel.arrays import storage_nets\n"),
    ("kutsel.fingerprint.steps", "from .. import prims\n"),
    ("kutsel.spice", "from kutsel.cells import puf6t\n"),
    ("kutsel.scripts", "from kutsel import tech\n"),
    ("kutsel.ramp", "import math\n"),
])
def test_a_planted_import_is_caught(module, source):
    found = violations(source, module)
    print(f"{module}: {found}")
    assert found
