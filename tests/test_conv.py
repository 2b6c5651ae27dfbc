import numpy as np
import pytest

from measure import conv
from measure.wrdata import MeasureError

SUPPLY = 1.8
VCM = 0.9


def logic_record(count, release=10e-6, eoc_rise=135e-6, eoc_fall=136e-6, step=20e-9):
    time = np.arange(0, 140e-6, step)
    record = {"time": time}
    record["v(xdut.rst)"] = np.where(time < release, SUPPLY, 0.0)
    record["v(eoc)"] = np.where((time >= eoc_rise) & (time < eoc_fall), SUPPLY, 0.0)
    for bit in range(conv.BITS):
        level = SUPPLY * ((count >> bit) & 1)
        record[f"v(dout{bit})"] = np.where(time >= eoc_rise, level, 0.0)
    return record


def analog_record(low=-0.25, high=0.1, current=100e-6, drive=20e-6):
    time = np.linspace(0, 140e-6, 14001)
    out = np.full_like(time, VCM)
    out[(time > 50e-6) & (time < 51e-6)] = VCM + low
    out[(time > 80e-6) & (time < 81e-6)] = VCM + high
    out[time < 5e-6] = 0.0          # before the window: must be ignored
    summing = np.full_like(time, VCM)
    summing[(time > 60e-6) & (time < 61e-6)] = VCM + 0.05
    drawn = np.where((time > 10e-6) & (time < 135e-6), current, 1e-3)
    driven = np.where((time > 10e-6) & (time < 135e-6), drive, 1e-3)
    # Each pin takes 30 uA for a quarter of every microsecond and gives it back in the next quarter.
    phase = np.mod(time, 1e-6)
    pin = np.where(phase < 0.25e-6, 30e-6, np.where(phase < 0.5e-6, -30e-6, 0.0))
    return {"time": time, "v(xdut.out)": out, "v(xdut.sum)": summing, "i(vavdd)": -drawn, "i(vdrvh)": -driven,
            "i(vsense1)": pin, "i(vsense2)": np.roll(pin, 50)}


def test_count_read_from_dout_at_eoc():
    assert conv.count_at_eoc(logic_record(96), SUPPLY) == 96
    assert conv.count_at_eoc(logic_record(32), SUPPLY) == 32
    assert conv.count_at_eoc(logic_record(65536), SUPPLY) == 65536


def test_count_bit_order():
    # 1 in bit 0 only; a reversed bus would read 65536
    assert conv.count_at_eoc(logic_record(1), SUPPLY) == 1


def test_count_taken_at_the_first_eoc_after_release():
    record = logic_record(96)
    # a stale EOC before RST is released must not be taken
    record["v(eoc)"] = np.where((record["time"] > 2e-6) & (record["time"] < 3e-6), SUPPLY, record["v(eoc)"])
    assert conv.count_at_eoc(record, SUPPLY) == 96


def test_undecided_bit_fails():
    record = logic_record(96)
    record["v(dout3)"] = np.where(record["time"] >= 135e-6, SUPPLY / 2, 0.0)
    with pytest.raises(MeasureError):
        conv.count_at_eoc(record, SUPPLY)


def test_no_eoc_fails():
    record = logic_record(96)
    record["v(eoc)"] = np.zeros_like(record["time"])
    with pytest.raises(MeasureError):
        conv.count_at_eoc(record, SUPPLY)


def test_rst_never_released_fails():
    record = logic_record(96)
    record["v(xdut.rst)"] = np.full_like(record["time"], SUPPLY)
    with pytest.raises(MeasureError):
        conv.conversion_window(record, SUPPLY)


def test_swing_takes_the_larger_side_in_both_orders():
    start, end = 10e-6, 135e-6
    assert conv.swing_mv(analog_record(low=-0.25, high=0.1), start, end, VCM) == pytest.approx(250, abs=0.1)
    assert conv.swing_mv(analog_record(low=-0.1, high=0.25), start, end, VCM) == pytest.approx(250, abs=0.1)


def test_average_current_inside_the_window_and_sign():
    record = analog_record(current=120e-6)
    assert conv.average_current_ua(record, 10.5e-6, 134.5e-6, "i(vavdd)") == pytest.approx(120, rel=1e-3)
    assert conv.average_current_ua(record, 10.5e-6, 134.5e-6, "i(vdrvh)") == pytest.approx(20, rel=1e-3)


def test_figures_of_a_whole_record():
    values = conv.figures(analog_record(), logic_record(97), SUPPLY, VCM)
    assert values["count"] == 97
    assert values["swing_mv"] == pytest.approx(250, abs=0.1)
    assert values["out_min_v"] == pytest.approx(0.65)
    assert values["out_max_v"] == pytest.approx(1.0)
    assert values["sum_max_v"] == pytest.approx(0.95)
    assert values["iavdd_ua"] == pytest.approx(120, rel=0.01)
    assert values["iavdd_only_ua"] == pytest.approx(100, rel=0.01)
    assert values["ivdrvh_ua"] == pytest.approx(20, rel=0.01)
    assert values["isensor_ua"] == pytest.approx(15, rel=0.01)
    assert values["iavdd_arrays_ua"] == pytest.approx(105, rel=0.01)


def test_sensor_drive_takes_only_the_charge_into_the_pins():
    record = analog_record()
    record["i(vsense1)"] = -record["i(vsense1)"]
    assert conv.sensor_drive_ua(record, 10.5e-6, 134.5e-6) == pytest.approx(15, rel=0.01)
    record["i(vsense2)"] = np.zeros_like(record["time"])
    assert conv.sensor_drive_ua(record, 10.5e-6, 134.5e-6) == pytest.approx(7.5, rel=0.01)


def test_main_fails_without_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VCM", "0.9")
    assert conv.main() == 1


def test_main_fails_on_a_garbled_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VCM", "0.9")
    (tmp_path / "conv_analog.txt").write_text("time v(xdut.out) v(xdut.sum) i(vavdd)\n0 0.9 0.9\n1e-9 x 0.9 0\n")
    (tmp_path / "conv_logic.txt").write_text("time v(eoc)\n0 0\n")
    assert conv.main() == 1


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VCM", "0.9")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    analog = analog_record()
    strobes = strobe_record([0, 2, 4])
    analog["v(xdut.stb)"] = np.interp(analog["time"], strobes["time"], strobes["v(xdut.stb)"])
    analog["v(xdut.d)"] = np.interp(analog["time"], strobes["time"], strobes["v(xdut.d)"])
    analog["v(xdut.ch)"] = np.interp(analog["time"], strobes["time"], strobes["v(xdut.ch)"])
    for name, record in (("conv_analog.txt", analog), ("conv_logic.txt", logic_record(96))):
        names = list(record)
        rows = np.column_stack([record[key] for key in names])
        np.savetxt(tmp_path / name, rows, header=" ".join(names), comments="")
    assert conv.main() == 0
    printed = capsys.readouterr().out
    assert "count = 96\n" in printed
    assert "swing_mv = 250" in printed
    assert "d_stray = 0\n" in printed
    assert "ch_faults = 0\n" in printed
    assert "stb_faults = 0\n" in printed


def toggles(time, edges):
    level = np.zeros_like(time)
    for edge in sorted(edges):
        level = np.where(time >= edge, SUPPLY - level, level)
    return level


def strobe_record(decisions, extra=(), ch_skip=(), ch_extra=()):
    """STB once per cycle and D edges 5 ns after the strobes listed in `decisions`, plus `extra` edges.

    CH toggles 80 ns after every strobe except those listed in `ch_skip`, plus the edges in `ch_extra`.
    """
    time = np.arange(0, 20e-6, 1e-9)
    period = 976.6e-9
    stb = np.where((time >= 1e-6) & (((time - 1e-6) % period) < 40e-9), SUPPLY, 0.0)
    edges = [1e-6 + k * period + 5e-9 for k in decisions] + list(extra)
    cycles = int((20e-6 - 1e-6) / period) + 1
    chops = [1e-6 + k * period + 80e-9 for k in range(cycles) if k not in ch_skip] + list(ch_extra)
    return {"time": time, "v(xdut.stb)": stb, "v(xdut.d)": toggles(time, edges), "v(xdut.ch)": toggles(time, chops)}


def test_decisions_at_their_strobes_are_not_stray():
    assert conv.stray_decisions(strobe_record([0, 1, 3, 7]), 0.5e-6, 19e-6, SUPPLY) == 0


def test_edge_away_from_strobe_is_stray():
    # one flip 300 ns after a strobe and back 20 ns later
    record = strobe_record([0, 1, 3], extra=(1e-6 + 5 * 976.6e-9 + 300e-9, 1e-6 + 5 * 976.6e-9 + 320e-9))
    assert conv.stray_decisions(record, 0.5e-6, 19e-6, SUPPLY) == 2


def test_no_strobe_fails():
    record = strobe_record([0])
    record["v(xdut.stb)"] = np.zeros_like(record["time"])
    with pytest.raises(MeasureError):
        conv.stray_decisions(record, 0.5e-6, 19e-6, SUPPLY)


def test_chopper_toggling_once_a_cycle_has_no_fault():
    assert conv.chopper_faults(strobe_record([0]), 0.5e-6, 19e-6, SUPPLY) == 0


def test_missed_chopper_toggle_is_a_fault():
    assert conv.chopper_faults(strobe_record([0], ch_skip=(6,)), 0.5e-6, 19e-6, SUPPLY) == 1


def test_doubled_chopper_edge_is_a_fault():
    # an extra edge in the middle of cycle 9 leaves a short interval
    record = strobe_record([0], ch_extra=(1e-6 + 9 * 976.6e-9 + 300e-9,))
    assert conv.chopper_faults(record, 0.5e-6, 19e-6, SUPPLY) == 1


def test_chopper_runt_counts_both_of_its_edges():
    # a runt: CH toggles twice, 8 ns apart, in cycle 9
    record = strobe_record([0], ch_extra=(1e-6 + 9 * 976.6e-9 + 300e-9, 1e-6 + 9 * 976.6e-9 + 308e-9))
    assert conv.chopper_faults(record, 0.5e-6, 19e-6, SUPPLY) == 2


def test_chopper_without_strobes_fails():
    record = strobe_record([0])
    record["v(xdut.stb)"] = np.zeros_like(record["time"])
    with pytest.raises(MeasureError):
        conv.chopper_faults(record, 0.5e-6, 19e-6, SUPPLY)


def test_strobe_once_a_cycle_has_no_fault():
    assert conv.strobe_faults(strobe_record([0]), 0.5e-6, 19e-6, SUPPLY) == 0


def strobe_forced(cycle, start, stop, level):
    """strobe_record([0]) with STB held at `level` from `start` to `stop` after the start of `cycle`."""
    record = strobe_record([0])
    time = record["time"]
    origin = 1e-6 + cycle * 976.6e-9
    window = (time >= origin + start) & (time < origin + stop)
    record["v(xdut.stb)"] = np.where(window, level, record["v(xdut.stb)"])
    return record


def test_missed_strobe_is_a_fault_and_leaves_the_chopper_alone():
    record = strobe_forced(7, -5e-9, 50e-9, 0.0)
    assert conv.strobe_faults(record, 0.5e-6, 19e-6, SUPPLY) == 1
    assert conv.chopper_faults(record, 0.5e-6, 19e-6, SUPPLY) == 0


def test_extra_strobe_is_a_fault():
    record = strobe_forced(4, 400e-9, 420e-9, SUPPLY)
    assert conv.strobe_faults(record, 0.5e-6, 19e-6, SUPPLY) == 1
