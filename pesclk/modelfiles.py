"""Load a module of model/ by its file name."""

import importlib.util
from pathlib import Path

MODEL = Path(__file__).resolve().parents[1] / "model"


def load(name):
    """A module of model/, which is no package, since benches/model.py shares its name."""
    spec = importlib.util.spec_from_file_location(f"model_{name}", MODEL / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
