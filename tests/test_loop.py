import numpy as np
import pytest

from measure import loop
from measure.wrdata import MeasureError

SUPPLY = 1.8
VCM = 0.9
PERIOD = 976.6e-9


def record(pattern, release=10 * PERIOD, excursion=0.2, cycles=30):
    time = np.arange(0, release + cycles * PERIOD, 2e-9)
    phase = np.mod(time, PERIOD)
    clk = np.where(phase < PERIOD / 2, SUPPLY, 0.0)
    rst = np.where(time < release + 3e-9, SUPPLY, 0.0)
    # D changes near the rising edge and is sampled at the falling edge of each cycle
    cycle = np.floor((time - release) / PERIOD).astype(int)
    d = np.zeros_like(time)
    for index, level in enumerate(pattern):
        d[cycle == index] = SUPPLY * level
    out = VCM + np.where(cycle == 5, -excursion, 0.0)
    out[time < release] = 0.0
    return {"time": time, "v(clk)": clk, "v(xdut.d)": d, "v(xdut.rst)": rst, "v(xdut.out)": out}


def test_three_quarter_density():
    pattern = [0] + [1, 1, 1, 0] * 5
    values = loop.figures(record(pattern), SUPPLY, VCM)
    assert values["ones16"] == 12
    assert values["swing16_mv"] == pytest.approx(200, abs=0.1)


def test_density_is_not_the_complement():
    pattern = [0] + [0, 0, 0, 1] * 5
    assert loop.figures(record(pattern), SUPPLY, VCM)["ones16"] == 3


def test_only_the_first_sixteen_cycles_count():
    pattern = [1] * 16 + [0] * 10
    assert loop.figures(record(pattern), SUPPLY, VCM)["ones16"] == 16
    pattern = [0] * 16 + [1] * 10
    assert loop.figures(record(pattern), SUPPLY, VCM)["ones16"] == 0


def test_short_record_fails():
    with pytest.raises(MeasureError):
        loop.figures(record([0] * 10, cycles=10), SUPPLY, VCM)


def test_undecided_comparator_fails():
    data = record([1] * 20)
    data["v(xdut.d)"][:] = SUPPLY / 2
    with pytest.raises(MeasureError):
        loop.figures(data, SUPPLY, VCM)


def test_main_fails_without_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VCM", "0.9")
    assert loop.main() == 1
