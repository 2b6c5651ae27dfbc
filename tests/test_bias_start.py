import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import bias_start
from measure.wrdata import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CURRENT = 5e-6
STEP = 10e-9
TAIL = 40e-6


def ramp_run(ramp, settle_after):
    """AVDD ramp and a bias that enters its 1 % band settle_after seconds past AVDD at 99 %, or never starts."""
    supply_ready = 0.99 * ramp
    coarse = np.arange(0.0, supply_ready - 1e-6, 0.5e-6)
    time = np.concatenate([coarse, np.arange(supply_ready - 1e-6, ramp + TAIL, STEP)])
    avdd = 1.8 * np.clip(time / ramp, 0.0, 1.0)
    if settle_after is None:
        return time, avdd, np.full_like(time, 1e-12)
    since = np.clip(time - supply_ready, 0.0, None)
    ibias = CURRENT * (1 - np.exp(-since * np.log(100.0) / settle_after))
    ibias[time < supply_ready] = 0.0
    return time, avdd, ibias


def write_files(folder, fast, slow):
    time = np.linspace(0, 60e-6, 50)
    rows = ["time ibias_n ibias_p iavdd"]
    rows += [f"{t:.12e} {-CURRENT:.12e} {CURRENT:.12e} {2.4 * CURRENT:.12e}" for t in time]
    (folder / "bias_start_ref.txt").write_text("\n".join(rows) + "\n")
    for name, ramp, settle_after in (("20u", 20e-6, fast), ("1m", 1e-3, slow)):
        time, avdd, ibias = ramp_run(ramp, settle_after)
        rows = ["time avdd ibias_n ibias_p"]
        rows += [f"{t:.12e} {v:.12e} {-i:.12e} {i:.12e}" for t, v, i in zip(time, avdd, ibias)]
        (folder / f"bias_start_{name}.txt").write_text("\n".join(rows) + "\n")


def run_post(folder):
    return subprocess.run(
        [sys.executable, "-m", "measure.bias_start"], cwd=ROOT, capture_output=True, text=True,
        env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def printed(result, name):
    return [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith(f"{name} =")]


@pytest.mark.parametrize("fast, slow, worst", [(3e-6, 1.5e-6, 3.0), (3e-6, 6e-6, 6.0)])
def test_prints_the_worse_ramp(tmp_path, fast, slow, worst):
    write_files(tmp_path, fast, slow)
    assert bias_start.measure(tmp_path)["start_us"] == pytest.approx(worst, abs=0.05)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result, "start_us") == pytest.approx([worst], abs=0.05)
    assert printed(result, "ibias_ua") == pytest.approx([5.0])


def test_a_bias_that_never_starts_gives_no_value(tmp_path):
    write_files(tmp_path, 3e-6, None)
    assert bias_start.measure(tmp_path)["start_us"] is None
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert printed(result, "start_us") == []
    assert "1m" in result.stderr


def test_missing_file_fails(tmp_path):
    write_files(tmp_path, 3e-6, 3e-6)
    (tmp_path / "bias_start_1m.txt").unlink()
    with pytest.raises(MeasureError):
        bias_start.measure(tmp_path)
    assert run_post(tmp_path).returncode != 0


def test_garbled_file_fails(tmp_path):
    write_files(tmp_path, 3e-6, 3e-6)
    path = tmp_path / "bias_start_20u.txt"
    lines = path.read_text().splitlines()
    lines[50] = "2.0e-05 garbage"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        bias_start.measure(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert printed(result, "start_us") == []
