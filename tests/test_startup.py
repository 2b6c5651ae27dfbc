import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import startup
from measure.wrdata import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CURRENT = 5e-6
STEP = 10e-9
TAIL = 40e-6


def ramp_run(ramp, settle_after, ringing=False):
    """AVDD ramp and a bias that enters its 1 % band settle_after seconds past AVDD at 99 %."""
    supply_ready = 0.99 * ramp
    coarse = np.arange(0.0, supply_ready - 1e-6, 0.5e-6)
    time = np.concatenate([coarse, np.arange(supply_ready - 1e-6, ramp + TAIL, STEP)])
    avdd = 1.8 * np.clip(time / ramp, 0.0, 1.0)
    since = np.clip(time - supply_ready, 0.0, None)
    if settle_after is None:
        return time, avdd, np.full_like(time, 1e-12)
    tau = settle_after / np.log(100.0)
    if ringing:
        # decaying cosine whose envelope reaches 1 % at settle_after
        ibias = CURRENT * (1 + np.exp(-since / tau) * np.cos(2 * np.pi * since / 0.8e-6))
    else:
        ibias = CURRENT * (1 - np.exp(-since / tau))
    ibias[time < supply_ready] = 0.0
    return time, avdd, ibias


def write_run(folder, ramp_name, run):
    time, avdd, ibias = run
    rows = ["time avdd ibias_n ibias_p"]
    rows += [f"{t:.12e} {v:.12e} {-i:.12e} {i:.12e}" for t, v, i in zip(time, avdd, ibias)]
    (folder / f"startup_{ramp_name}.txt").write_text("\n".join(rows) + "\n")


def write_reference(folder):
    time = np.linspace(0, 60e-6, 50)
    rows = ["time ibias_n ibias_p iavdd"]
    rows += [f"{t:.12e} {-CURRENT:.12e} {CURRENT:.12e} {2.4 * CURRENT:.12e}" for t in time]
    (folder / "startup_ref.txt").write_text("\n".join(rows) + "\n")


def run_post(folder):
    return subprocess.run(
        [sys.executable, "-m", "measure.startup"], cwd=ROOT, capture_output=True, text=True,
        env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


# SINGLE RAMP

@pytest.mark.parametrize("ramp", [20e-6, 1e-3])
def test_settles_three_us_after_supply(ramp):
    time, avdd, ibias = ramp_run(ramp, 3e-6)
    assert startup.start_time(time, avdd, ibias, CURRENT) == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("ramp", [20e-6, 1e-3])
def test_settles_twelve_us_after_supply(ramp):
    time, avdd, ibias = ramp_run(ramp, 12e-6)
    value = startup.start_time(time, avdd, ibias, CURRENT)
    assert value == pytest.approx(12.0, abs=0.05)
    assert value > 10


def test_never_starts():
    time, avdd, ibias = ramp_run(20e-6, None)
    assert startup.start_time(time, avdd, ibias, CURRENT) is None


@pytest.mark.parametrize("ratio", [0.45, 0.96, 1.04, 4.0])
def test_ends_away_from_started_current(ratio):
    time, avdd, ibias = ramp_run(20e-6, 3e-6)
    assert startup.start_time(time, avdd, ratio * ibias, CURRENT) is None


@pytest.mark.parametrize("ratio", [0.98, 1.02])
def test_ends_near_started_current(ratio):
    time, avdd, ibias = ramp_run(20e-6, 3e-6)
    assert startup.start_time(time, avdd, ratio * ibias, CURRENT) == pytest.approx(3.0, abs=0.05)


def test_ringing_counts_from_last_entry():
    time, avdd, ibias = ramp_run(20e-6, 3e-6, ringing=True)
    assert 2.5 < startup.start_time(time, avdd, ibias, CURRENT) <= 3.05


def test_already_settled_at_supply():
    time, avdd, _ = ramp_run(20e-6, 3e-6)
    assert startup.start_time(time, avdd, np.full_like(time, CURRENT), CURRENT) == 0.0


# BOTH RAMPS

@pytest.mark.parametrize("fast, slow", [(3e-6, 7e-6), (7e-6, 3e-6)])
def test_worst_of_both_ramps(tmp_path, fast, slow):
    write_reference(tmp_path)
    write_run(tmp_path, "20u", ramp_run(20e-6, fast))
    write_run(tmp_path, "1m", ramp_run(1e-3, slow))
    values = startup.measure(tmp_path)["start_us"]
    assert startup.worst(values.values()) == pytest.approx(7.0, abs=0.05)

    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = sorted(float(line.split("=")[1]) for line in result.stdout.splitlines()
                     if line.startswith("start_us"))
    assert printed == pytest.approx([3.0, 7.0], abs=0.05)
    assert "ibias_ua = 5" in result.stdout


def test_worst_is_none_when_one_ramp_fails():
    assert startup.worst([3.0, None]) is None
    assert startup.worst([None, 3.0]) is None


def test_never_starts_prints_nothing(tmp_path):
    write_reference(tmp_path)
    write_run(tmp_path, "20u", ramp_run(20e-6, None))
    write_run(tmp_path, "1m", ramp_run(1e-3, 3e-6))
    result = run_post(tmp_path)
    assert result.returncode != 0
    printed = [line for line in result.stdout.splitlines() if line.startswith("start_us")]
    assert len(printed) == 1
    assert float(printed[0].split("=")[1]) == pytest.approx(3.0, abs=0.05)
    assert "20u" in result.stderr


# BAD FILES

def test_missing_file(tmp_path):
    write_reference(tmp_path)
    write_run(tmp_path, "20u", ramp_run(20e-6, 3e-6))
    with pytest.raises(MeasureError):
        startup.measure(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "start_us" not in result.stdout


def test_garbled_file(tmp_path):
    write_reference(tmp_path)
    write_run(tmp_path, "20u", ramp_run(20e-6, 3e-6))
    write_run(tmp_path, "1m", ramp_run(1e-3, 3e-6))
    path = tmp_path / "startup_1m.txt"
    lines = path.read_text().splitlines()
    lines[100] = "1.0e-06 nan-garbage"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        startup.measure(tmp_path)
    assert run_post(tmp_path).returncode != 0
