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


def assert_ports_pinned(layout, path):
    """Draw the block into path and check that every port is a met3 pin label on met3 metal."""
    import draw
    import gdstk

    layout.main(str(path))
    cell = gdstk.read_gds(str(path)).top_level()[0]
    pins = [label for label in cell.labels if (label.layer, label.texttype) == draw.MET3_PIN]
    assert sorted(label.text for label in pins) == sorted(layout.PORTS)
    metal = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == draw.MET3]
    for label in pins:
        assert any(polygon.contain(label.origin) for polygon in metal), label.text
