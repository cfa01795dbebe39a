"""Loader of the project's scripts, which stand outside any package, for the tests"""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def load_script(relative):
    """A fresh module of the script at this path under the project root, such as doc/tables.py."""
    path = ROOT / relative
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
