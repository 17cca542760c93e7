"""Load a project script (a bench, check or study under its own folder) as a module."""

import importlib.util
import sys
from pathlib import Path


def load(name, path):
    """Import the file at `path` as module `name`, registered in sys.modules so that its dataclasses resolve."""
    path = Path(path)
    spec = importlib.util.spec_from_file_location(name, path)
    if spec is None or spec.loader is None:
        raise ImportError(f"cannot load {path} as a module")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module
