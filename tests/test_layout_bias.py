import collections
import pathlib

import pytest
from layout_script import assert_ports_pinned, load

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "circuit" / "sigil_bias.spice"


layout = load("sigil_bias")


def schematic_devices():
    """Total MOS width for each (kind, lvt, length, drain, gate, source), and each resistor's (w, l, ends)."""
    mos = collections.Counter()
    resistors = collections.Counter()
    for line in SCHEMATIC.read_text().splitlines():
        fields = line.split("$")[0].split()
        if not fields or not fields[0].startswith("X"):
            continue
        values = dict(field.split("=") for field in fields[6:] if "=" in field)
        if "res_high_po" in fields[4]:
            values = dict(field.split("=") for field in fields[5:])
            resistors[(float(values["w"]), float(values["l"]), fields[1], fields[2])] += 1
            continue
        drain, gate, source, _, model = fields[1:6]
        kind = "n" if "nfet" in model else "p"
        mos[(kind, "lvt" in model, float(values["l"]), drain, gate, source)] += float(values["w"])
    return mos, resistors


def drawn_devices(nmos, pmos, resistors):
    mos = collections.Counter()
    for segment in (segment for row in nmos + pmos for segment in row):
        nets = segment.nets
        rail = "AVSS" if segment.kind == "n" else "AVDD"
        if nets["d"] == nets["g"] == nets["s"] == rail:
            continue
        key = (segment.kind, segment.lvt, segment.length, nets["d"], nets["g"], nets["s"])
        mos[key] += segment.width * segment.fingers
    drawn = collections.Counter((resistor.width, resistor.length) + resistor.nets for resistor in resistors)
    return mos, drawn


def test_every_schematic_device_is_drawn_at_its_size():
    drawn_mos, drawn_resistors = drawn_devices(*layout.floorplan())
    wanted_mos, wanted_resistors = schematic_devices()
    assert drawn_mos.keys() == wanted_mos.keys()
    for key, width in wanted_mos.items():
        assert drawn_mos[key] == pytest.approx(width, rel=0.01), key
    assert drawn_resistors == wanted_resistors


def test_rows_hold_one_device_kind():
    nmos, pmos, _ = layout.floorplan()
    assert all(segment.kind == "n" for row in nmos for segment in row)
    assert all(segment.kind == "p" for row in pmos for segment in row)


def test_a_changed_netlist_is_seen():
    nmos, pmos, resistors = layout.floorplan()
    nmos[-1][0].nets["g"] = "VBP"
    assert drawn_devices(nmos, pmos, resistors)[0] != schematic_devices()[0]

    nmos, pmos, resistors = layout.floorplan()
    resistors[0].length = 24.5
    assert drawn_devices(nmos, pmos, resistors)[1] != schematic_devices()[1]


def test_every_port_is_pinned_on_met3(tmp_path):
    assert_ports_pinned(layout, tmp_path / "sigil_bias.gds")
