import numpy as np
import pytest

from measure import settle
from measure.wrdata import MeasureError

SUPPLY = 1.8
VCM = 0.9


def record(tau=40e-9, delay=50e-9, step=-0.23, start=1e-6, length=2.5e-6):
    time = np.arange(0, start + length + 0.5e-6, 0.5e-9)
    elapsed = np.clip(time - start - delay, 0, None)
    out = VCM + np.where(time > start + delay, step * (1 - np.exp(-elapsed / tau)), 0.0)
    summing = VCM + np.where((time > start) & (time < start + 100e-9), 0.2, 0.0)
    p2 = np.where((time > start) & (time < start + length), SUPPLY, 0.0)
    p2e = np.where((time > start) & (time < start + length - 5e-9), SUPPLY, 0.0)
    # an earlier P2 inside the reset, with no step, must be passed over
    p2 = np.where(time < start - 0.5e-6, SUPPLY, p2)
    rst = np.where(time < start - 0.1e-6, SUPPLY, 0.0)
    return {"time": time, "v(out)": out, "v(sum)": summing, "v(p2)": p2, "v(p2e)": p2e, "v(rst)": rst}


def test_exponential_step_settles_at_tau_ln_1000():
    values = settle.figures(record(tau=40e-9, delay=50e-9), SUPPLY, VCM, 0.11)
    assert values["settle_ns"] == pytest.approx(50 + 40 * np.log(1000), abs=1.0)
    assert values["step_mv"] == pytest.approx(-230, abs=0.1)


def test_factor_of_two_in_tau_is_seen():
    slow = settle.figures(record(tau=80e-9, delay=0), SUPPLY, VCM, 0.11)["settle_ns"]
    fast = settle.figures(record(tau=40e-9, delay=0), SUPPLY, VCM, 0.11)["settle_ns"]
    assert slow == pytest.approx(2 * fast, rel=0.01)


def test_positive_step_same_as_negative():
    up = settle.figures(record(step=0.2), SUPPLY, VCM, 0.11)["settle_ns"]
    down = settle.figures(record(step=-0.2), SUPPLY, VCM, 0.11)["settle_ns"]
    assert up == pytest.approx(down, abs=0.5)


def test_late_glitch_counts():
    data = record()
    data["v(out)"][(data["time"] > 1.9e-6) & (data["time"] < 1.91e-6)] += 0.01
    assert settle.figures(data, SUPPLY, VCM, 0.11)["settle_ns"] == pytest.approx(910, abs=1)


def test_time_sum_spends_beyond_the_linear_range():
    assert settle.figures(record(), SUPPLY, VCM, 0.11)["sum_nonlinear_ns"] == pytest.approx(100, abs=1)


def test_no_step_fails():
    with pytest.raises(MeasureError):
        settle.figures(record(step=0.0), SUPPLY, VCM, 0.11)


def test_no_p2_fails():
    data = record()
    data["v(p2)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        settle.figures(data, SUPPLY, VCM, 0.11)


def test_rst_never_released_fails():
    data = record()
    data["v(rst)"] = np.full_like(data["time"], SUPPLY)
    with pytest.raises(MeasureError):
        settle.figures(data, SUPPLY, VCM, 0.11)


def test_main_fails_without_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VCM", "0.9")
    assert settle.main() == 1


def packet_records(pos=(40e-9, 40e-9), neg=(40e-9, 40e-9), states=((0, 1), (0, 1))):
    """Four packet records with the given time constants and chopper states."""
    records = {}
    for packet, taus, chops, step in (("pos", pos, states[0], -0.23), ("neg", neg, states[1], 0.23)):
        for lead, tau, chop in zip(settle.LEADS, taus, chops):
            data = record(tau=tau, delay=0, step=step)
            data["v(ch)"] = np.full_like(data["time"], SUPPLY * chop)
            records[(packet, lead)] = data
    return records


def test_worst_packet_is_taken_in_both_orders():
    slow_first = settle.packet_figures(packet_records(neg=(80e-9, 40e-9)), SUPPLY, VCM, 0.11)
    slow_last = settle.packet_figures(packet_records(neg=(40e-9, 80e-9)), SUPPLY, VCM, 0.11)
    expected = 80 * np.log(1000)
    assert slow_first["settle_ns"] == pytest.approx(expected, abs=1)
    assert slow_last["settle_ns"] == pytest.approx(expected, abs=1)
    assert slow_first["settle_neg_ch0_ns"] == pytest.approx(expected, abs=1)
    assert slow_last["settle_neg_ch1_ns"] == pytest.approx(expected, abs=1)


def test_packets_in_one_chopper_state_fail():
    with pytest.raises(MeasureError):
        settle.packet_figures(packet_records(states=((0, 1), (1, 1))), SUPPLY, VCM, 0.11)


def test_packet_of_the_wrong_sign_fails():
    records = packet_records()
    records[("neg", "1")] = packet_records()[("pos", "1")]
    with pytest.raises(MeasureError):
        settle.packet_figures(records, SUPPLY, VCM, 0.11)


def test_stretched_packet_is_the_last_p2():
    data = record(tau=40e-9, delay=0, start=2e-6)
    early = (data["time"] > 1.0e-6) & (data["time"] < 1.4e-6)
    data["v(p2)"] = np.where(early, SUPPLY, data["v(p2)"])
    data["v(p2e)"] = np.where(early, SUPPLY, data["v(p2e)"])
    data["v(rst)"] = np.where(data["time"] < 0.5e-6, SUPPLY, 0.0)
    assert settle.figures(data, SUPPLY, VCM, 0.11)["settle_ns"] == pytest.approx(40 * np.log(1000), abs=1)



def coarse_tail(tau, lag, step):
    """An exponential step on 5 ns points, the first point after the band crossing `lag` late."""
    exact = tau * np.log(1000)
    time = np.arange(0, 3e-6, 5e-9) + (exact + lag) % 5e-9
    time = np.concatenate(([0.0], time))
    return time, step * (1 - np.exp(-time / tau)), exact


@pytest.mark.parametrize("lag", [0.5e-9, 2e-9, 4.5e-9])
def test_band_crossing_is_interpolated_between_coarse_points(lag):
    time, out, exact = coarse_tail(40e-9, lag, -0.2)
    settled, step = settle.settle_time(time, out, 0.0, time[-1])
    assert step == pytest.approx(-0.2, rel=1e-6)
    assert settled == pytest.approx(exact, abs=0.15e-9)


def test_coarse_tail_is_read_later_than_its_last_point_outside():
    time, out, exact = coarse_tail(80e-9, 4e-9, 0.2)
    settled, _ = settle.settle_time(time, out, 0.0, time[-1])
    assert settled == pytest.approx(exact, abs=0.15e-9)
    assert settled - time[time < exact][-1] == pytest.approx(1e-9, abs=0.15e-9)


def write_run(folder, corner, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VCM", "0.9")
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    for (packet, lead), data in packet_records().items():
        names = ["time", "v(out)", "v(sum)", "v(p2)", "v(p2e)", "v(rst)", "v(ch)"]
        rows = np.column_stack([data[name] for name in names])
        np.savetxt(folder / f"settle_{packet}_{lead}.txt", rows, header=" ".join(names), comments="")
    (folder / "run.log").write_text("ibias_ua = 5.01\n")


def test_main_gives_the_bias_ratio_at_a_signoff_corner(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, "tt", monkeypatch)
    assert settle.main() == 0
    printed = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in printed.splitlines())
    assert float(figures["ibias_ratio"]) == pytest.approx(1.0)
    assert float(figures["settle_ns"]) == pytest.approx(40 * np.log(1000), abs=1)


def test_main_leaves_the_ratio_out_at_a_crossed_corner(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, "ss_cold_rc_low", monkeypatch)
    assert settle.main() == 0
    printed = capsys.readouterr().out
    assert "ibias_ratio" not in printed
    assert "settle_ns = " in printed
