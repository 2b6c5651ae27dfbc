import numpy as np
import pytest

from measure import offset
from measure.wrdata import MeasureError

SUPPLY = 1.8
PERIOD = 1e-6


def chop_record(ch_levels, release=0.1e-6):
    """P2 in the second half of each cycle, CH at the given level through each cycle."""
    time = np.arange(0, len(ch_levels) * PERIOD, 2e-9)
    cycle = np.floor(time / PERIOD).astype(int)
    p2 = np.where(np.mod(time, PERIOD) >= PERIOD / 2, SUPPLY, 0.0)
    ch = SUPPLY * np.asarray(ch_levels, dtype=float)[cycle]
    rst = np.where(time < release, SUPPLY, 0.0)
    return {"time": time, "v(ch)": ch, "v(p2)": p2, "v(rst)": rst}


def test_chopper_toggling_every_cycle_reads_one():
    assert offset.chopper_rate(chop_record([0, 1, 0, 1, 0, 1]), SUPPLY) == pytest.approx(1.0)


def test_stuck_chopper_reads_zero():
    assert offset.chopper_rate(chop_record([0, 0, 0, 0, 0, 0]), SUPPLY) == pytest.approx(0.0)


def test_chopper_every_other_cycle_reads_half():
    assert offset.chopper_rate(chop_record([0, 0, 1, 1, 0, 0, 1, 1, 0, 0]), SUPPLY) == pytest.approx(0.5)


def test_reset_never_released_fails():
    with pytest.raises(MeasureError):
        offset.chopper_rate(chop_record([0, 1, 0, 1], release=1.0), SUPPLY)


def test_too_few_phases_fail():
    with pytest.raises(MeasureError):
        offset.chopper_rate(chop_record([0, 1]), SUPPLY)


def test_main_fails_without_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    (tmp_path / "run.log").write_text("ibias_ua = 5.0\n")
    assert offset.main() == 1


def test_main_prints_both_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    (tmp_path / "run.log").write_text("ibias_ua = 5.01\n")
    record = chop_record([0, 1, 0, 1, 0, 1])
    names = ["time"] + offset.RECORD_NAMES
    np.savetxt(tmp_path / "offset_chop.txt", np.column_stack([record[name] for name in names]),
               header=" ".join(names), comments="")
    assert offset.main() == 0
    printed = capsys.readouterr().out
    assert "ibias_ratio = 1" in printed
    assert "chopper_rate = 1" in printed
