"""A block's layout script loaded as a module, with layout/ on the path for the shared primitives."""
import importlib.util
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load(name):
    sys.path.insert(0, str(ROOT / "layout"))
    spec = importlib.util.spec_from_file_location(f"{name}_layout", ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
