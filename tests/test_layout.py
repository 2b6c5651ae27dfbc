import collections
import pathlib

import pytest
from layout_script import assert_ports_pinned, load

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "circuit" / "sigil_ota.spice"


layout = load("sigil_ota")


def schematic_devices():
    """Total width for each (model, length, drain, gate, source) of the schematic."""
    totals = collections.Counter()
    for line in SCHEMATIC.read_text().splitlines():
        fields = line.split("$")[0].split()
        if not fields or not fields[0].startswith("X"):
            continue
        drain, gate, source, _, model = fields[1:6]
        values = dict(field.split("=") for field in fields[6:])
        kind = "n" if "nfet" in model else "p"
        key = (kind, "lvt" in model, float(values["l"]), drain, gate, source)
        totals[key] += float(values["w"])
    return totals


def drawn_devices(rows):
    totals = collections.Counter()
    for row in rows:
        for segment in row:
            nets = segment.nets
            rail = "AVSS" if segment.kind == "n" else "AVDD"
            if nets["d"] == nets["g"] == nets["s"] == rail:
                continue
            key = (segment.kind, segment.lvt, segment.length, nets["d"], nets["g"], nets["s"])
            totals[key] += segment.width * segment.fingers
    return totals


def test_every_schematic_device_is_drawn_at_its_size():
    nmos, pmos = layout.floorplan()
    drawn = drawn_devices(nmos + pmos)
    wanted = schematic_devices()
    assert drawn.keys() == wanted.keys()
    for key, width in wanted.items():
        assert drawn[key] == pytest.approx(width, rel=0.01), key


def test_rows_hold_one_device_kind():
    nmos, pmos = layout.floorplan()
    assert all(segment.kind == "n" for row in nmos for segment in row)
    assert all(segment.kind == "p" for row in pmos for segment in row)


def test_a_changed_netlist_is_seen():
    nmos, pmos = layout.floorplan()
    pmos[-1][0].nets["g"] = "CHB"
    assert drawn_devices(nmos + pmos) != schematic_devices()


def test_every_port_is_pinned_on_met3(tmp_path):
    assert_ports_pinned(layout, tmp_path / "sigil_ota.gds")
