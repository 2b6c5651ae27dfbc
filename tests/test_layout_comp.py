import collections
import pathlib

import pytest
from layout_script import assert_ports_pinned, load

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "circuit" / "sigil_comp.spice"


layout = load("sigil_comp")


# A MOSFET's drain and source may be drawn either way round, so they are compared as a set.
def mos_key(kind, length, drain, gate, source):
    return ("mos", kind, length, gate, tuple(sorted((drain, source))))


def schematic_devices():
    """Total width for each MOSFET kind, length and nets; sizes and nets of each capacitor and resistor."""
    totals = collections.Counter()
    for line in SCHEMATIC.read_text().splitlines():
        fields = line.split(";")[0].split()
        if not fields or not fields[0].startswith("X"):
            continue
        values = dict(field.split("=") for field in fields if "=" in field)
        if "fet" in fields[5]:
            drain, gate, source = fields[1:4]
            kind = "n" if "nfet" in fields[5] else "p"
            totals[mos_key(kind, float(values["l"]), drain, gate, source)] += float(values["w"])
        elif "cap_mim" in fields[3]:
            totals[("mim", fields[1], fields[2], float(values["w"]), float(values["l"]))] += 1
        else:
            totals[("res", tuple(sorted(fields[1:3])), fields[3], float(values["w"]), float(values["l"]))] += 1
    return totals


def drawn_devices(nmos, pmos):
    totals = collections.Counter()
    for stage, logic in nmos + pmos:
        segments = (stage.segments() if stage else []) + (logic or [])
        for segment in segments:
            nets = segment.nets
            rail = "AVSS" if segment.kind == "n" else "AVDD"
            if nets["d"] == nets["g"] == nets["s"] == rail:
                continue
            key = mos_key(segment.kind, segment.length, nets["d"], nets["g"], nets["s"])
            totals[key] += segment.width * segment.fingers
    for net, width, length, _ in layout.CAPACITORS:
        totals[("mim", net, "AVSS", width, length)] += 1
    resistor = layout.PULSE_RESISTOR
    totals[("res", tuple(sorted(resistor.nets)), "AVSS", resistor.width, resistor.length)] += 1
    return totals


def test_every_schematic_device_is_drawn_at_its_size_and_nets():
    drawn = drawn_devices(*layout.floorplan())
    wanted = schematic_devices()
    assert drawn.keys() == wanted.keys()
    for key, size in wanted.items():
        assert drawn[key] == pytest.approx(size, rel=0.01), key


def test_a_changed_netlist_is_seen():
    nmos, pmos = layout.floorplan()
    cross = nmos[-1][0].left[-1]
    assert cross.nets["g"] == "resetb"
    cross.nets["g"] = "setb"
    assert drawn_devices(nmos, pmos) != schematic_devices()


def test_every_port_is_pinned_on_met3(tmp_path):
    assert_ports_pinned(layout, tmp_path / "sigil_comp.gds")
