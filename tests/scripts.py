import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load(relative, name):
    """A project script that is not a package module, loaded from its path under the root."""
    spec = importlib.util.spec_from_file_location(name, ROOT / relative)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
