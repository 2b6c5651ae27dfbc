import importlib.util
from pathlib import Path

import matplotlib.image
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
SUPPLY = 1.8
VCM = 0.9

specification = importlib.util.spec_from_file_location("plots", ROOT / "doc/plots.py")
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)


@pytest.fixture(scope="module")
def limits():
    return plots.load_limits(ROOT / "signoff/sigil.limits.toml")


def write_wrdata(path, vectors):
    names = list(vectors)
    rows = np.column_stack([vectors[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def assert_png(path):
    assert path.is_file()
    height, width = matplotlib.image.imread(path).shape[:2]
    assert (width, height) == (640, 400)


# LOOP GAIN

def write_single_pole(folder, dc_gain=1000.0, pole=1e3):
    frequency = np.logspace(0, 9, 181)
    loop = dc_gain / (1 + 1j * frequency / pole)
    for phase, _ in plots.OTA_AC_CASES:
        for chop in (0, 1):
            write_wrdata(folder / f"ota_ac_{phase}_ch{chop}.txt",
                         {"frequency": frequency, "loop_db": 20 * np.log10(np.abs(loop)),
                          "loop_deg": np.degrees(np.angle(loop))})


def test_single_pole_crosses_at_gain_bandwidth():
    frequency = np.logspace(0, 9, 181)
    loop = 1000 / (1 + 1j * frequency / 1e3)
    text = plots.crossover_text(frequency, 20 * np.log10(np.abs(loop)), np.degrees(np.angle(loop)))
    assert text == "1.0 MHz, 90 deg"


def test_loop_gain_draws(tmp_path):
    write_single_pole(tmp_path / "tt")
    plots.plot_loop_gain(tmp_path / "tt", tmp_path / "out/ota_loop_gain.png")
    assert_png(tmp_path / "out/ota_loop_gain.png")


def test_loop_gain_missing_chopper_state_fails(tmp_path):
    write_single_pole(tmp_path / "tt")
    (tmp_path / "tt/ota_ac_p2boost_ch1.txt").unlink()
    with pytest.raises(plots.PlotError, match="ota_ac_p2boost_ch1.txt: no such file"):
        plots.plot_loop_gain(tmp_path / "tt", tmp_path / "out/ota_loop_gain.png")


# SETTLING

def settle_record(step, chop, tau=40e-9, start=1e-6, length=2.5e-6):
    time = np.arange(0, start + length + 0.5e-6, 0.5e-9)
    elapsed = np.clip(time - start, 0, None)
    return {
        "time": time,
        "v(out)": VCM + np.where(time > start, step * (1 - np.exp(-elapsed / tau)), 0.0),
        "v(sum)": np.full_like(time, VCM),
        "v(p2)": np.where((time > start) & (time < start + length), SUPPLY, 0.0),
        "v(p2e)": np.where((time > start) & (time < start + length - 5e-9), SUPPLY, 0.0),
        "v(rst)": np.where(time < start - 0.1e-6, SUPPLY, 0.0),
        "v(ch)": np.full_like(time, SUPPLY * chop),
    }


def write_settle(folder, tau=40e-9):
    for packet, step in (("pos", -0.2), ("neg", 0.2)):
        for lead, chop in zip(plots.settle.LEADS, (0, 1)):
            write_wrdata(folder / f"settle_{packet}_{lead}.txt", settle_record(step, chop, tau))


def test_settle_window_is_the_stretched_phase():
    record = settle_record(-0.2, 0)
    start, end = plots.settle_window(record, SUPPLY)
    assert start == pytest.approx(1e-6, abs=1e-9)
    assert end == pytest.approx(1e-6 + 2.5e-6 - 5e-9 - plots.settle.FINAL_BEFORE_EDGE, abs=1e-9)


def test_settling_draws(tmp_path, limits):
    write_settle(tmp_path / "settle/tt")
    plots.plot_settling(tmp_path, tmp_path / "out/settling.png", limits, "tt")
    assert_png(tmp_path / "out/settling.png")


def test_settling_missing_packet_fails(tmp_path, limits):
    write_settle(tmp_path / "settle/tt")
    (tmp_path / "settle/tt/settle_neg_2.txt").unlink()
    with pytest.raises(plots.PlotError, match="settle_neg_2.txt: no such file"):
        plots.plot_settling(tmp_path, tmp_path / "out/settling.png", limits, "tt")


def test_settling_unknown_corner_fails(tmp_path, limits):
    write_settle(tmp_path / "settle/tt")
    with pytest.raises(plots.PlotError, match="corner hot"):
        plots.plot_settling(tmp_path, tmp_path / "out/settling.png", limits, "hot")


# COUNT AGAINST DC

def test_transistor_counts_read_the_conversion_rows_only():
    points = plots.transistor_counts(CASES / "plots_values.csv")
    assert sorted(points["tt"]) == [(-0.5, 32.0), (0.5, 96.0), (0.8, 115.0)]
    assert points["ss_cold"] == [(0.5, 97.0)]
    assert set(points) == {"tt", "ss_cold"}


def test_count_vs_dc_draws(tmp_path, limits):
    plots.plot_count_vs_dc(CASES / "plots_linearity.csv", CASES / "plots_values.csv",
                           tmp_path / "count_vs_dc.png", limits)
    assert_png(tmp_path / "count_vs_dc.png")


def test_count_vs_dc_without_rows_at_the_length_fails(tmp_path, limits):
    with pytest.raises(plots.PlotError, match="no rows at 256 cycles"):
        plots.plot_count_vs_dc(CASES / "plots_linearity.csv", CASES / "plots_values.csv",
                               tmp_path / "count_vs_dc.png", limits, cycles=256)


def test_linearity_without_a_column_fails(tmp_path, limits):
    garbled = tmp_path / "linearity.csv"
    garbled.write_text("corner,dc_pf,cycles,count\ntt,0.5,128,96\n")
    with pytest.raises(plots.PlotError, match="no column ideal_count"):
        plots.plot_count_vs_dc(garbled, CASES / "plots_values.csv", tmp_path / "count_vs_dc.png", limits)


def test_linearity_with_a_word_for_a_number_fails(tmp_path, limits):
    garbled = tmp_path / "linearity.csv"
    garbled.write_text("corner,dc_pf,cycles,count,ideal_count\ntt,0.5,128,many,96\n")
    with pytest.raises(plots.PlotError, match="count is not a number"):
        plots.plot_count_vs_dc(garbled, CASES / "plots_values.csv", tmp_path / "count_vs_dc.png", limits)


# NOISE AGAINST CYCLES

def test_noise_limits_come_from_the_limits_file(limits):
    assert sorted(plots.noise_limits(limits)) == [(4096, 12, True), (4096, 25, False)]


def test_noise_vs_cycles_draws(tmp_path, limits):
    plots.plot_noise_vs_cycles(CASES / "plots_noise.csv", tmp_path / "noise_vs_cycles.png", limits)
    assert_png(tmp_path / "noise_vs_cycles.png")


def test_empty_noise_record_fails(tmp_path, limits):
    empty = tmp_path / "noise.csv"
    empty.write_text("corner,cycles,noise_af\n")
    with pytest.raises(plots.PlotError, match="no rows"):
        plots.plot_noise_vs_cycles(empty, tmp_path / "noise_vs_cycles.png", limits)


# COMMAND LINE

@pytest.mark.parametrize("name", ["count_vs_dc", "noise_vs_cycles"])
def test_missing_model_record_fails(tmp_path, capsys, name):
    status = plots.main([name, "--records", str(tmp_path / "records"), "--output", str(tmp_path / "out")])
    assert status == 1
    assert "has not been made" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_missing_run_folders_fail(tmp_path, capsys):
    status = plots.main(["loop_gain", "settling", "--from", str(tmp_path), "--ota-ac", str(tmp_path / "tt"),
                         "--output", str(tmp_path / "out")])
    assert status == 1
    errors = capsys.readouterr().err
    assert "loop_gain:" in errors and "settling:" in errors


def test_one_missing_input_fails_the_run_but_not_the_others(tmp_path, capsys):
    write_single_pole(tmp_path / "tt")
    status = plots.main(["loop_gain", "noise_vs_cycles", "--ota-ac", str(tmp_path / "tt"),
                         "--records", str(tmp_path), "--output", str(tmp_path / "out")])
    assert status == 1
    assert_png(tmp_path / "out/ota_loop_gain.png")
    assert "noise_vs_cycles:" in capsys.readouterr().err


def test_unknown_plot_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        plots.main(["bode", "--output", str(tmp_path)])
