import sys

import pytest

from model import logic_bench
from model.logic_bench import BenchError, count_failures, parse_checks, parse_reset

GOOD = """\
CHECK pd1.outputs PASS
CHECK conv1.count FAIL dout=38 (00000000000100110), model 39
CHECK conv1.hold PASS
DONE checks=3 failed=1
/work/benches/logic/sigil_ctrl_tb.sv:383: $finish called at 732422 (1ps)
"""


def test_checks_are_read():
    results = parse_checks(GOOD)
    assert results["pd1.outputs"] == (True, "")
    assert results["conv1.count"] == (False, "dout=38 (00000000000100110), model 39")
    assert len(results) == 3


def test_failed_and_missing_checks_both_count():
    results = parse_checks(GOOD)
    failures = count_failures(results, ["pd1.outputs", "conv1.count", "conv1.hold", "conv1.eoc"])
    assert failures == ["conv1.count: dout=38 (00000000000100110), model 39", "conv1.eoc: did not run"]


def test_check_outside_the_plan_counts():
    assert count_failures(parse_checks(GOOD), ["pd1.outputs", "conv1.hold"]) == ["conv1.count: not in the plan"]


def test_clean_run_has_no_failures():
    text = "CHECK a PASS\nCHECK b PASS\nDONE checks=2 failed=0\n"
    assert count_failures(parse_checks(text), ["a", "b"]) == []


@pytest.mark.parametrize("text", [
    "",
    "CHECK a PASS\n",                                       # stopped before the summary
    "CHECK a PASS\nDONE checks=2 failed=0\n",               # summary against the lines
    "CHECK a PASS\nCHECK b FAIL x\nDONE checks=2 failed=0\n",
    "CHECK a MAYBE\nDONE checks=1 failed=0\n",
    "CHECK a PASS\nCHECK a PASS\nDONE checks=2 failed=0\n",
    "CHECK a PASS\nDONE checks=one failed=0\n",
    "CHECK a PASS\nVVP ERROR: %cmp/u operand width mismatch\nDONE checks=1 failed=0\n",
    "ERROR cannot open plan.txt\n",
])
def test_garbled_or_short_output_is_an_error(text):
    with pytest.raises(BenchError):
        parse_checks(text)


def test_reset_unknowns_are_read():
    text = "SAMPLES 165\nUNKNOWN dout[3]\nUNKNOWN dout[4]\nRESET_UNKNOWNS 2\n"
    assert parse_reset(text) == (2, ["dout[3]", "dout[4]"])
    assert parse_reset("SAMPLES 165\nRESET_UNKNOWNS 0\n") == (0, [])


@pytest.mark.parametrize("text", [
    "",
    "SAMPLES 165\n",
    "SAMPLES 0\nRESET_UNKNOWNS 0\n",
    "SAMPLES 165\nRESET_UNKNOWNS 1\n",
    "SAMPLES 165\nRESET_UNKNOWNS 0\nRESET_UNKNOWNS 0\n",
])
def test_reset_output_that_cannot_be_read_is_an_error(text):
    with pytest.raises(BenchError):
        parse_reset(text)


def test_missing_simulator_is_an_error(tmp_path):
    with pytest.raises(BenchError, match="not found"):
        logic_bench.run(["no-such-simulator-sigil"], tmp_path / "log")


def test_simulator_exit_code_is_an_error(tmp_path):
    with pytest.raises(BenchError, match="exited with 3"):
        logic_bench.run([sys.executable, "-c", "raise SystemExit(3)"], tmp_path / "log")


def test_simulator_time_out_is_an_error(tmp_path):
    with pytest.raises(BenchError, match="timed out"):
        logic_bench.run([sys.executable, "-c", "import time; time.sleep(5)"], tmp_path / "log", timeout=0.2)


def test_bench_without_icarus_exits_non_zero(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench.shutil, "which", lambda name: None)
    assert logic_bench.main() == 1
    assert "failures" not in capsys.readouterr().out


def test_plan_names_every_check_once():
    plan = logic_bench.build_plan()
    assert len(plan.labels) == len(set(plan.labels))
    assert {"conv1.count", "pd1.held", "start1.sequence", "eoc.pulses", "plan"} <= set(plan.labels)
    assert {cycles for cycles, _, _ in plan.streams} == {128, 4096, 65536}


# SHORT RUN OF THE TESTBENCH
# One 128-cycle conversion with a hand-made stream, so the run takes well under a second.
def short_run(tmp_path, ones_in_plan):
    decisions = [0] + [1, 0, 1, 1] * 31 + [1, 0, 1]
    (tmp_path / "stream_1.mem").write_text("".join(f"{bit}\n" for bit in decisions))
    (tmp_path / "plan.txt").write_text(
        "start 1 0 0\npd 1 0 0\ncycles 3 0 0\npd 0 0 0\n"
        f"stream 1 128 {ones_in_plan}\n"
        "stream 2 128 0\nuntil 2 10 0\npd 1 0 0\ncycles 1 0 0\n")
    (tmp_path / "stream_2.mem").write_text("0\n" * 128)
    return parse_checks(logic_bench.simulate(tmp_path, logic_bench.BENCH, "sigil_ctrl_tb"))


def test_short_run_passes(tmp_path):
    results = short_run(tmp_path, 95)
    assert all(passed for passed, _ in results.values())
    assert results["conv1.count"] == (True, "")


def test_short_run_catches_a_wrong_count(tmp_path):
    results = short_run(tmp_path, 94)
    assert not results["conv1.count"][0]
    assert not results["plan"][0]
