import pytest

from measure import bias
from measure.wrdata import MeasureError


def test_ratio_at_each_corner():
    assert bias.ratio("x = 1\nibias_ua = 5.01\n", "tt") == pytest.approx(1.0)
    assert bias.ratio("ibias_ua = 7.125\n", "ff_hot") == pytest.approx(0.95)
    assert bias.ratio("ibias_ua = 7.02\n", "ss_cold") == pytest.approx(2.0)


def test_wrong_operating_point_is_far_from_one():
    assert bias.ratio("ibias_ua = 20.1\n", "ss_cold") > 5


def test_missing_current_fails():
    with pytest.raises(MeasureError):
        bias.ratio("drift_uv = 3\n", "tt")


def test_current_printed_twice_fails():
    with pytest.raises(MeasureError):
        bias.ratio("ibias_ua = 5\nibias_ua = 5.1\n", "tt")


def test_garbled_current_fails():
    with pytest.raises(MeasureError):
        bias.ratio("ibias_ua = five\n", "tt")


def test_unknown_corner_fails():
    with pytest.raises(MeasureError):
        bias.ratio("ibias_ua = 5\n", "nokit_corner")


def test_main_prints_ratio(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("ibias_ua = 5.13\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    assert bias.main() == 0
    assert capsys.readouterr().out.strip() == "ibias_ratio = 1"


def test_main_fails_without_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert bias.main() == 1
