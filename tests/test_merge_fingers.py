import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load_script():
    spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


merge_fingers = load_script()


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            values = {key: float(number) for key, number in (field.split("=") for field in fields[6:])}
            found[fields[0]] = (tuple(fields[1:6]), values)
    return found


@pytest.fixture
def merged():
    return merge_fingers.merge((CASES / "fingers_parallel.spice").read_text())


def test_parallel_fingers_become_one_device(merged):
    nets, values = devices(merged)["X0"]
    assert nets == ("Y", "A", "VSS", "VSS", "sky130_fd_pr__nfet_01v8")
    assert values["w"] == pytest.approx(40)
    assert values["l"] == pytest.approx(0.5)
    assert values["nf"] == 4
    assert not {"X1", "X2", "X3"} & set(devices(merged))


def test_swapped_finger_adds_its_source_to_the_drain(merged):
    _, values = devices(merged)["X0"]
    assert values["ad"] == pytest.approx(3.6 + 1.8 + 0.36 + 1.8)
    assert values["pd"] == pytest.approx(20.72 + 10.36 + 2.72 + 10.36)
    assert values["as"] == pytest.approx(1.8 + 1.8 + 0.9 + 1133.52)
    assert values["ps"] == pytest.approx(10.36 + 10.36 + 5.18 + 20.72)


def test_other_length_nets_or_model_stay_apart(merged):
    found = devices(merged)
    source = (CASES / "fingers_parallel.spice").read_text().splitlines()
    for name in ("X4", "X5", "X6"):
        assert name in found
        assert next(line for line in source if line.startswith(name + " ")) in merged.splitlines()
    _, values = found["X7"]
    assert values["w"] == pytest.approx(2)
    assert values["nf"] == 2
    assert len(found) == 5


def test_capacitors_and_subcircuit_kept(merged):
    lines = merged.splitlines()
    assert lines[:2] == ["* fingers, extracted by Magic", ".subckt fingers A B Y VDD VSS"]
    assert lines[-4:] == ["Cw0 VDD VSS 5.8199e-13", "Cw1 A Y 4.39136e-15", "C2 B Y 0.5f", ".ends fingers"]


def test_garbled_width_fails():
    with pytest.raises(merge_fingers.NetlistError, match="line 4"):
        merge_fingers.merge((CASES / "fingers_garbled.spice").read_text())


@pytest.mark.parametrize("line", [
    "X9 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.5 m=2",
    "X9 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1",
    "X9 Y A VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1",
    "R0 Y A 100",
    "+ w=1",
    "Cw9 A Y",
])
def test_unknown_line_fails(line):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(f".subckt fingers A Y VSS\n{line}\n.ends fingers\n")


def test_main_writes_merged_netlist(tmp_path, capsys):
    target = tmp_path / "merged.spice"
    assert merge_fingers.main(["merge_fingers.py", str(CASES / "fingers_parallel.spice"), str(target)]) == 0
    assert len(devices(target.read_text())) == 5
    assert "9 fingers in 5 devices" in capsys.readouterr().out


def test_main_fails_on_missing_or_garbled_netlist(tmp_path):
    target = tmp_path / "merged.spice"
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(target)]) == 1
    assert merge_fingers.main(["merge_fingers.py", str(CASES / "fingers_garbled.spice"), str(target)]) == 1
    assert not target.exists()
