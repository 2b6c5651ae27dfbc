import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import wakeup
from measure.wrdata import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SUPPLY = 1.8
CURRENT = 5e-6
TPD = 2e-6
TSTOP = 14e-6
STEP = 10e-9
SLOPE = 0.01 / 1e-6  # fraction of the settled current per second


def run_waveforms(settle_after, rst_after, ripple=0.0, supply=SUPPLY):
    """PD falls at TPD, RST falls rst_after later, and the bias enters its 1 % band settle_after after PD.

    The bias approaches its final value on a straight line, so a one-period average leaves the band entry where it is.
    """
    time = np.arange(0.0, TSTOP + STEP / 2, STEP)
    pd = np.interp(time, [0, TPD - 5e-9, TPD + 5e-9, TSTOP], [supply, supply, 0, 0])
    if rst_after is None:
        rst = np.interp(time, [0, 0.3e-6, 0.31e-6, TSTOP], [0, 0, supply, supply])
    else:
        release = TPD + rst_after
        rst = np.interp(time, [0, 0.3e-6, 0.31e-6, release - 5e-9, release + 5e-9, TSTOP],
                        [0, 0, supply, supply, 0, 0])

    if settle_after is None:
        return time, pd, rst, np.full_like(time, 1e-12)
    full = TPD + settle_after + 0.01 / SLOPE
    ibias = CURRENT * (1 - SLOPE * np.clip(full - time, 0.0, None))
    ibias[time < TPD] = 0.0
    awake = time > TPD
    ibias[awake] *= 1 + ripple * np.sin(2 * np.pi * time[awake] / wakeup.CLOCK_PERIOD)
    return time, pd, rst, ibias


def times(run, started=CURRENT, supply=SUPPLY):
    time, pd, rst, ibias = run
    return wakeup.wakeup_times(time, pd, rst, [ibias, -ibias], [started, started], supply)


def write_file(folder, run, reference=CURRENT):
    time, pd, rst, ibias = run
    rows = ["time pd rst ibias_n ibias_p started_n started_p"]
    rows += [f"{t:.12e} {p:.12e} {r:.12e} {i:.12e} {-i:.12e} {reference:.12e} {-reference:.12e}"
             for t, p, r, i in zip(time, pd, rst, ibias)]
    (folder / "wakeup.txt").write_text("\n".join(rows) + "\n")


def run_post(folder, supply=SUPPLY):
    return subprocess.run(
        [sys.executable, "-m", "measure.wakeup"], cwd=ROOT, capture_output=True, text=True,
        env={"SIGNOFF_DIR": str(folder), "SIGNOFF_DVDD": str(supply), "PATH": "/usr/bin:/bin"})


def printed(result):
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        values[name.strip()] = float(value)
    return values


# LATER OF THE TWO

@pytest.mark.parametrize("settle_after, rst_after, expected", [
    (1.5e-6, 7.7e-6, 7.7),
    (9e-6, 7.7e-6, 9.0),
])
def test_later_of_bias_and_rst(settle_after, rst_after, expected):
    result = times(run_waveforms(settle_after, rst_after))
    assert result["bias_us"] == pytest.approx(settle_after * 1e6, abs=0.05)
    assert result["rst_us"] == pytest.approx(rst_after * 1e6, abs=0.05)
    assert result["wakeup_us"] == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("settle_after, expected", [(1.5e-6, 7.7), (9e-6, 9.0)])
def test_post_prints_all_three(tmp_path, settle_after, expected):
    write_file(tmp_path, run_waveforms(settle_after, 7.7e-6))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = printed(result)
    assert values["wakeup_us"] == pytest.approx(expected, abs=0.05)
    assert values["bias_us"] == pytest.approx(settle_after * 1e6, abs=0.05)
    assert values["rst_us"] == pytest.approx(7.7, abs=0.05)


def test_low_supply_corner(tmp_path):
    write_file(tmp_path, run_waveforms(1.5e-6, 7.7e-6, supply=1.62))
    result = run_post(tmp_path, supply=1.62)
    assert result.returncode == 0, result.stderr
    assert printed(result)["wakeup_us"] == pytest.approx(7.7, abs=0.05)


def test_clock_ripple_is_averaged():
    result = times(run_waveforms(1.5e-6, 7.7e-6, ripple=0.1))
    assert result["bias_us"] == pytest.approx(1.5, abs=0.05)
    assert result["wakeup_us"] == pytest.approx(7.7, abs=0.05)


# NO VALUE

def test_never_starts():
    result = times(run_waveforms(None, 7.7e-6))
    assert result["bias_us"] is None
    assert result["wakeup_us"] is None


def test_ends_away_from_started_current():
    assert times(run_waveforms(1.5e-6, 7.7e-6), started=2.2 * CURRENT)["wakeup_us"] is None
    assert times(run_waveforms(1.5e-6, 7.7e-6), started=1.05 * CURRENT)["wakeup_us"] is None
    assert times(run_waveforms(1.5e-6, 7.7e-6), started=0.95 * CURRENT)["wakeup_us"] is None
    assert times(run_waveforms(1.5e-6, 7.7e-6), started=1.02 * CURRENT)["wakeup_us"] is not None


def test_still_settling_at_end_of_run():
    assert times(run_waveforms(10e-6, 7.7e-6))["bias_us"] == pytest.approx(10.0, abs=0.05)
    result = times(run_waveforms(11e-6, 7.7e-6))
    assert result["bias_us"] is None
    assert result["wakeup_us"] is None


def test_never_starts_prints_no_wakeup(tmp_path):
    write_file(tmp_path, run_waveforms(None, 7.7e-6))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "wakeup_us" not in result.stdout
    assert "bias" in result.stderr


def test_rst_never_released(tmp_path):
    run = run_waveforms(1.5e-6, None)
    assert times(run)["rst_us"] is None
    assert times(run)["wakeup_us"] is None
    write_file(tmp_path, run)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "wakeup_us" not in result.stdout
    assert "RST" in result.stderr


def test_rst_rising_is_not_a_release():
    time, pd, rst, ibias = run_waveforms(1.5e-6, 7.7e-6)
    assert times((time, pd, SUPPLY - rst, ibias))["rst_us"] is None


def test_pd_rising_is_not_a_release():
    time, pd, rst, ibias = run_waveforms(1.5e-6, 7.7e-6)
    with pytest.raises(MeasureError):
        times((time, SUPPLY - pd, rst, ibias))


# BAD FILES

def assert_no_value(folder):
    with pytest.raises(MeasureError):
        wakeup.measure(folder, SUPPLY)
    result = run_post(folder)
    assert result.returncode != 0
    assert "wakeup_us" not in result.stdout


def test_missing_file(tmp_path):
    assert_no_value(tmp_path)


def test_garbled_file(tmp_path):
    write_file(tmp_path, run_waveforms(1.5e-6, 7.7e-6))
    path = tmp_path / "wakeup.txt"
    lines = path.read_text().splitlines()
    lines[20] = "1.0e-06 nan-garbage"
    path.write_text("\n".join(lines) + "\n")
    assert_no_value(tmp_path)


def test_reference_never_starts(tmp_path):
    write_file(tmp_path, run_waveforms(1.5e-6, 7.7e-6), reference=1e-12)
    with pytest.raises(MeasureError):
        wakeup.measure(tmp_path, SUPPLY)
    assert run_post(tmp_path).returncode != 0


def test_missing_corner_supply(tmp_path):
    write_file(tmp_path, run_waveforms(1.5e-6, 7.7e-6))
    result = subprocess.run(
        [sys.executable, "-m", "measure.wakeup"], cwd=ROOT, capture_output=True, text=True,
        env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "wakeup_us" not in result.stdout
