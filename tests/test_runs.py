import dataclasses
import json

from model import bench, runs
from model.sigil_model import Parameters

CELLS = """* cells
.subckt sigil_ota a b
m1 a b 0 0 n
.ends sigil_ota

.subckt sigil_comp a b
m1 a b 0 0 p
.ends sigil_comp

.subckt sky130_fd_sc_hd__inv_2 A Y
.ends sky130_fd_sc_hd__inv_2
"""
NETLIST = """* cells of one command
.subckt sigil_ota a b
m1 a b 0 0 n
.ends sigil_ota

.subckt sigil_comp a b
m1 a b 0 0 p
.ends sigil_comp
"""
HEADER = """* tt
.option seed=1 xtrtol=7
.temp 27
.param vdd=1.8
"""
NOMINAL = Parameters(vdrv=1.8, cref=2e-12, cf=28e-12, cin=18e-12)
DECK = """* run at tt
.option seed=1 xtrtol=7
.temp 27
.param vdd=1.8
.param dc=0.5p
.param basecode=0
.include cells.spice
.param dc=-0.5p
.end
"""


def conv_run(root, name="tt_dc_-0.5p", cells=CELLS, deck=DECK, post="count = 32\n"):
    run = root / "spec" / "conv" / name
    run.mkdir(parents=True)
    (run / "cells.spice").write_text(cells)
    (run / "run.sp").write_text(deck)
    (run / "run.log").write_text("ngspice log\n")
    if post is not None:
        (run / "post.log").write_text(post)
    return run


def files(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "netlist.spice").write_text(NETLIST)
    return tmp_path / "header.spice", tmp_path / "netlist.spice"


# NAMES
def test_point_name_follows_the_conditions_in_order():
    assert runs.point_name("ss_cold", dc="-0.5p") == "ss_cold_dc_-0.5p"
    assert runs.point_name("tt", basecode=100, dc="0.5p") == "tt_basecode_100_dc_0.5p"
    assert runs.point_name("ff_hot") == "ff_hot"


def test_sibling_folder_comes_from_the_command_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / "agree" / "tt"))
    assert runs.folder("conv", "tt_dc_0.5p") == tmp_path.resolve() / "spec" / "conv" / "tt_dc_0.5p"


def test_no_sibling_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert runs.folder("conv", "tt_dc_0.5p") is None


# SAME CIRCUIT
def test_the_last_parameter_line_counts():
    assert runs.last_parameters(DECK) == {"vdd": "1.8", "dc": "-0.5p", "basecode": "0"}


def test_same_circuit_accepts_extra_cells_of_the_run(tmp_path):
    header, netlist = files(tmp_path)
    run = conv_run(tmp_path)
    assert runs.same_circuit(run, header, netlist, {"dc": "-0.5p", "basecode": 0})


def test_a_changed_cell_is_another_circuit(tmp_path):
    header, netlist = files(tmp_path)
    run = conv_run(tmp_path, cells=CELLS.replace("m1 a b 0 0 p", "m1 b a 0 0 p"))
    assert not runs.same_circuit(run, header, netlist)


def test_a_cell_that_the_run_does_not_use_plays_no_part(tmp_path):
    header, netlist = files(tmp_path)
    run = conv_run(tmp_path, cells=CELLS[:CELLS.index(".subckt sigil_comp")])
    assert runs.same_circuit(run, header, netlist)


def test_a_run_that_shares_no_cell_is_another_circuit(tmp_path):
    header, netlist = files(tmp_path)
    run = conv_run(tmp_path, cells=CELLS[CELLS.index(".subckt sky130_fd_sc_hd__inv_2"):])
    assert not runs.same_circuit(run, header, netlist)


def test_another_header_is_another_circuit(tmp_path):
    header, netlist = files(tmp_path)
    run = conv_run(tmp_path, deck=DECK.replace(".temp 27", ".temp -40"))
    assert not runs.same_circuit(run, header, netlist)


def test_another_parameter_is_another_point(tmp_path):
    header, netlist = files(tmp_path)
    run = conv_run(tmp_path)
    assert not runs.same_circuit(run, header, netlist, {"dc": "0.5p"})
    assert not runs.same_circuit(run, header, netlist, {"basecode": 100})


def test_missing_files_are_no_circuit(tmp_path):
    header, netlist = files(tmp_path)
    run = conv_run(tmp_path)
    (run / "cells.spice").unlink()
    assert not runs.same_circuit(run, header, netlist)


# FINISHED RUNS
def test_a_finished_run_gives_its_log(tmp_path):
    run = conv_run(tmp_path)
    assert runs.wait_for(run, runs.posted("count"), 0) == "ngspice log\n"


def test_a_run_without_its_figure_is_not_finished(tmp_path):
    ready = runs.posted("count")
    assert runs.wait_for(conv_run(tmp_path, post="conv: no EOC\n"), ready, 0) is None
    assert runs.wait_for(conv_run(tmp_path, name="tt_dc_0.5p", post=None), ready, 0) is None
    assert runs.wait_for(conv_run(tmp_path, name="tt_dc_0.8p", post="count_error = 1\n"), ready, 0) is None


def test_a_run_that_never_started_is_not_waited_for(tmp_path):
    assert runs.wait_for(tmp_path / "spec" / "conv" / "tt_dc_0.5p", runs.posted("count"), 3600) is None


def test_reuse_finds_the_sibling_run(tmp_path, monkeypatch):
    header, netlist = files(tmp_path)
    run = conv_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / "agree" / "tt"))
    found = runs.reuse("conv", "tt_dc_-0.5p", "count", header, netlist, {"dc": "-0.5p"}, wait_s=0)
    assert found == (run.resolve(), "ngspice log\n")
    assert runs.reuse("conv", "tt_dc_0.5p", "count", header, netlist, {"dc": "0.5p"}, wait_s=0) is None
    assert runs.reuse("conv", "tt_dc_-0.5p", "count", header, netlist, {"dc": "0.5p"}, wait_s=0) is None


# MODEL PARAMETERS FOR THE AGREEMENT
def model_run(root, header=HEADER, parameters=None):
    run = root / "spec" / "model" / "tt"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text(NETLIST)
    (run / "header.spice").write_text(header)
    if parameters is not None:
        (run / "parameters.json").write_text(json.dumps(parameters))
    return run


def test_agreement_takes_the_model_benchs_parameters(tmp_path, monkeypatch):
    header, netlist = files(tmp_path)
    model_run(tmp_path, parameters=dataclasses.asdict(NOMINAL))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / "agree" / "tt"))
    assert bench.model_parameters(header, netlist, {"name": "tt"}) == NOMINAL


def test_agreement_simulates_without_parameters_of_this_circuit(tmp_path, monkeypatch):
    header, netlist = files(tmp_path)
    monkeypatch.setattr(bench, "MODEL_WAIT_S", 0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / "agree" / "tt"))
    assert bench.model_parameters(header, netlist, {"name": "tt"}) is None
    model_run(tmp_path, header=HEADER.replace(".temp 27", ".temp 125"), parameters=dataclasses.asdict(NOMINAL))
    assert bench.model_parameters(header, netlist, {"name": "tt"}) is None


def test_agreement_waits_out_garbled_parameters(tmp_path, monkeypatch):
    header, netlist = files(tmp_path)
    run = model_run(tmp_path)
    (run / "parameters.json").write_text('{"vdrv": 1.8, "cref"')
    monkeypatch.setattr(bench, "MODEL_WAIT_S", 0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / "agree" / "tt"))
    assert bench.model_parameters(header, netlist, {"name": "tt"}) is None
