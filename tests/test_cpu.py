import pytest

from measure import cpu


def write_run(folder, text, name="run.log"):
    folder.mkdir(parents=True)
    (folder / name).write_text(text)


def test_runs_add_up_by_bench_and_offset_samples_stand_apart(tmp_path):
    spec = tmp_path / "spec"
    write_run(spec / "conv/tt_dc_0.5p", "count = 96\ncpu_s = 600\n")
    write_run(spec / "conv/tt_dc_-0.5p", "cpu_s = 660\n")
    write_run(spec / "offset/tt", "cpu_s = 60\n")
    write_run(spec / "offset/tt_sample_1", "cpu_s = 90\n")
    write_run(spec / "offset/tt_sample_2", "cpu_s = 30\n")
    write_run(spec / "model/tt", "noise_af = 6\ncpu_s = 1.5\ncpu_s = 300\n", name="command.log")
    table, missing = cpu.spec_runs(spec)
    assert missing == []
    assert table["conv"] == [1260, 2]
    assert table["offset, no mismatch"] == [60, 1]
    assert table["offset samples"] == [120, 2]
    assert table["model"] == [300, 1]


def test_a_run_without_cpu_is_listed_and_fails(tmp_path, capsys):
    write_run(tmp_path / "spec/conv/tt", "count = 96\n")
    (tmp_path / "faults").mkdir()
    assert cpu.main(["cpu", str(tmp_path)]) == 1
    assert "printed no cpu_s" in capsys.readouterr().err


def test_fault_runs_are_summed_per_fault(tmp_path):
    write_run(tmp_path / "faults/chopper/run/spec/offset/tt", "cpu_s = 50\n")
    write_run(tmp_path / "faults/chopper/run/spec/offset/ss_cold", "cpu_s = 70\n")
    table, missing = cpu.fault_runs(tmp_path / "faults")
    assert missing == []
    assert table["chopper"] == [120, 2]


def test_timed_step_reads_user_and_system(tmp_path):
    step = tmp_path / "pytest.txt"
    step.write_text("12.5 2.5\n")
    assert cpu.timed_step(step) == pytest.approx(15)
    step.write_text("garbled\n")
    with pytest.raises(ValueError):
        cpu.timed_step(step)


def test_missing_run_folder_fails(tmp_path):
    assert cpu.main(["cpu", str(tmp_path / "none")]) == 1


def test_table_in_minutes(tmp_path, capsys):
    write_run(tmp_path / "spec/conv/tt", "cpu_s = 600\n")
    steps = tmp_path / "steps"
    steps.mkdir()
    (steps / "pytest.txt").write_text("50 10\n")
    assert cpu.main(["cpu", str(tmp_path), str(steps)]) == 0
    printed = capsys.readouterr().out
    assert "| conv | 1 | 10.0 |" in printed
    assert "| make step: pytest | 1 | 1.0 |" in printed
