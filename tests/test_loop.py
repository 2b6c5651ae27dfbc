import numpy as np
import pytest

from measure import loop
from measure.wrdata import MeasureError

SUPPLY = 1.8
VCM = 0.9
PERIOD = 976.6e-9
RELEASE_CYCLE = 10
STROBE_DELAY = 1e-9
DECISION_DELAY = 3e-9
CHOP_DELAY = 80e-9


def square(time, start, stop):
    return (time >= start) & (time < stop)


def record(pattern, excursion=0.2, cycles=30, toggles=None, extra_strobes=(), missing_strobes=(), d_edges=()):
    """Converter waveforms from the reset cycle on.

    RST is released just after the CLK rise that starts cycle 0. Every later cycle is strobed, D takes
    pattern[cycle] just after its strobe, and CH takes toggles[cycle] new levels in each cycle (one by default).
    """
    release = RELEASE_CYCLE * PERIOD
    time = np.arange(0, release + cycles * PERIOD, 1e-9)
    phase = np.mod(time, PERIOD)
    clk = np.where(phase < PERIOD / 2, SUPPLY, 0.0)
    rst = np.where(time < release + 2e-9, SUPPLY, 0.0)

    stb = np.zeros_like(time, dtype=bool)
    for cycle in range(1, cycles):
        if cycle not in missing_strobes:
            start = release + cycle * PERIOD
            stb |= square(time, start + STROBE_DELAY, start + PERIOD / 2)
    for cycle, offset in extra_strobes:
        start = release + cycle * PERIOD + offset
        stb |= square(time, start, start + 10e-9)

    d = np.zeros_like(time)
    cycle_of = np.floor((time - release - DECISION_DELAY) / PERIOD).astype(int)
    for index, level in enumerate(pattern):
        d[cycle_of == index] = SUPPLY * level
    for at in d_edges:
        flip = time >= release + at
        d[flip] = SUPPLY - d[flip]

    toggles = [1] * cycles if toggles is None else toggles
    ch = np.zeros_like(time)
    level = 0
    for cycle in range(cycles):
        start = release + cycle * PERIOD + CHOP_DELAY
        for count in range(toggles[cycle]):
            level = 1 - level
            ch[time >= start + 3e-9 * count] = SUPPLY * level

    out = VCM + np.where(cycle_of == 5, -excursion, 0.0)
    out[time < release] = 0.0
    return {"time": time, "v(clk)": clk, "v(xdut.d)": d, "v(xdut.rst)": rst, "v(xdut.out)": out,
            "v(xdut.ch)": ch, "v(xdut.chb)": SUPPLY - ch, "v(xdut.stb)": np.where(stb, SUPPLY, 0.0)}


def figures(data):
    return loop.figures(data, SUPPLY, SUPPLY, VCM)


THREE_QUARTERS = [0] + [1, 1, 1, 0] * 7


def test_three_quarter_density():
    values = figures(record(THREE_QUARTERS))
    assert values["ones16"] == 12
    assert values["swing16_mv"] == pytest.approx(200, abs=0.1)


def test_density_is_not_the_complement():
    pattern = [0] + [0, 0, 0, 1] * 7
    assert figures(record(pattern))["ones16"] == 3


def test_only_the_first_sixteen_cycles_count():
    pattern = [1] * 16 + [0] * 10
    assert figures(record(pattern))["ones16"] == 16
    pattern = [0] * 16 + [1] * 10
    assert figures(record(pattern))["ones16"] == 0


def test_clean_clocks():
    values = figures(record(THREE_QUARTERS))
    assert values["ch_edges16"] == 16
    assert values["ch_stuck16"] == 0
    assert values["stb_min16"] == 1
    assert values["stb_max16"] == 1
    assert values["d_stray16"] == 0


@pytest.mark.parametrize("changes, edges, stuck", [
    ({5: 3}, 18, 0),            # a runt pulse is counted
    ({7: 0}, 15, 1),            # a missing edge
    ({0: 2, 9: 2}, 18, 2),      # a double edge keeps its level
    ({16: 0, 17: 4}, 16, 0),    # edges after the sixteenth cycle do not count
])
def test_chopper_edges_and_stuck_cycles(changes, edges, stuck):
    toggles = [1] * 30
    for cycle, count in changes.items():
        toggles[cycle] = count
    values = figures(record(THREE_QUARTERS, toggles=toggles))
    assert values["ch_edges16"] == edges
    assert values["ch_stuck16"] == stuck


def test_strobe_extremes_in_both_orders():
    first = figures(record(THREE_QUARTERS, extra_strobes=[(3, 600e-9)], missing_strobes=[9]))
    second = figures(record(THREE_QUARTERS, extra_strobes=[(9, 600e-9)], missing_strobes=[3]))
    for values in (first, second):
        assert values["stb_min16"] == 0
        assert values["stb_max16"] == 2


def test_strobe_extra_alone_and_missing_alone():
    extra = figures(record(THREE_QUARTERS, extra_strobes=[(12, 600e-9)]))
    assert (extra["stb_min16"], extra["stb_max16"]) == (1, 2)
    missing = figures(record(THREE_QUARTERS, missing_strobes=[4]))
    assert (missing["stb_min16"], missing["stb_max16"]) == (0, 1)


def test_decision_changed_after_its_strobe():
    # D = 1 decided 3 ns after the strobe of cycle 1, flipped back 14 ns after it and again 60 ns into cycle 3
    pattern = [0] + [1] * 29
    values = figures(record(pattern, d_edges=[PERIOD + 14e-9, 3 * PERIOD + 60e-9]))
    assert values["d_stray16"] == 2


def test_decision_inside_its_window_is_not_stray():
    pattern = [0, 1, 0, 1] * 8
    assert figures(record(pattern))["d_stray16"] == 0


def test_decision_without_a_strobe_is_stray():
    pattern = [0] + [1] * 29
    assert figures(record(pattern, missing_strobes=[1]))["d_stray16"] == 1


def test_short_record_fails():
    with pytest.raises(MeasureError):
        figures(record([0] * 10, cycles=10))


def test_undecided_comparator_fails():
    data = record([1] * 30)
    data["v(xdut.d)"][:] = SUPPLY / 2
    with pytest.raises(MeasureError):
        figures(data)


def test_chopper_at_mid_level_fails():
    data = record(THREE_QUARTERS)
    data["v(xdut.ch)"][:] = SUPPLY / 2
    with pytest.raises(MeasureError):
        figures(data)


def test_main_fails_without_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VCM", "0.9")
    assert loop.main() == 1


def write(path, data, names):
    columns = [data["time"]] + [data[name] for name in names]
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    names = [name for name in loop.VECTORS]
    data = record(THREE_QUARTERS, cycles=20)
    write(tmp_path / "loop.txt", data, names)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VCM", "0.9")
    assert loop.main() == 0
    printed = capsys.readouterr().out
    for line in ["ones16 = 12", "ch_edges16 = 16", "ch_stuck16 = 0", "stb_min16 = 1", "stb_max16 = 1",
                 "d_stray16 = 0"]:
        assert line in printed


def test_main_fails_without_the_chopper(tmp_path, monkeypatch):
    names = [name for name in loop.VECTORS if name != "v(xdut.ch)"]
    write(tmp_path / "loop.txt", record(THREE_QUARTERS, cycles=20), names)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VCM", "0.9")
    assert loop.main() == 1


def test_main_fails_without_the_supply(tmp_path, monkeypatch):
    write(tmp_path / "loop.txt", record(THREE_QUARTERS, cycles=20), list(loop.VECTORS))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", "1.8")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("SIGNOFF_VCM", "0.9")
    assert loop.main() == 1
