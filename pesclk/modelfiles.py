"""Load a module of model/ or benches/ by its file name."""

import importlib.util
from pathlib import Path

MODEL = Path(__file__).resolve().parents[1] / "model"
BENCHES = MODEL.parent / "benches"


def _from_file(module_name, path):
    spec = importlib.util.spec_from_file_location(module_name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def load(name):
    """A module of model/, which is no package, since benches/model.py shares its name."""
    return _from_file(f"model_{name}", MODEL / f"{name}.py")


def load_bench(name, module_name=None):
    """A bench script of benches/ as a module, under module_name or bench_<name>."""
    return _from_file(module_name or f"bench_{name}", BENCHES / f"{name}.py")
