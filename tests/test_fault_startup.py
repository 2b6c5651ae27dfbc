"""The planted start-up fault leaves the bias dead, and the startup bench gives no value.

signoff counts a run with no value as an error, not as a caught fault, so this test stands in
for the [[fault]] entry: the startup bench at tt, which simulates the drawn bias's extraction, must
give start_us on a clean copy of the project and none on a copy with the patch applied.
"""

import os
import sys
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests/faults/bias_startup_gate.patch"


def project_copy(destination, patch=None):
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True)
    for name in files.stdout.split():
        target = destination / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=destination, check=True, capture_output=True)
    # The converter's configuration reads the drawn OTA with its merged extraction and the drawn bias,
    # so the copy makes its own (after the patch, so that a patched layout script is the one drawn).
    for command in ([sys.executable, "layout/sigil_ota.py", "build/gds/sigil_ota.gds"],
                    [sys.executable, "layout/sigil_bias.py", "build/gds/sigil_bias.gds"],
                    ["signoff", "extract", "signoff/sigil_ota.toml", "sigil_ota"],
                    [sys.executable, "layout/merge_fingers.py", "build/extracted/sigil_ota.spice",
                     "build/extracted/sigil_ota_merged.spice"]):
        subprocess.run(command, cwd=destination, check=True, capture_output=True)
    return destination


def startup_at_tt(project):
    """What signoff printed, and what the startup measurement wrote to its post.log."""
    environment = dict(os.environ, PATH=f"{Path(sys.executable).parent}:{os.environ['PATH']}")
    result = subprocess.run(
        ["signoff", "sim", "signoff/sigil.toml", "startup", "--corner", "tt", "--samples", "0"],
        cwd=project, capture_output=True, text=True, env=environment, timeout=600)
    post = project / "build/signoff/sigil.sim.startup/spec/startup/tt/post.log"
    return result.stdout + result.stderr, post.read_text() if post.is_file() else ""


def test_clean_bias_starts(tmp_path):
    printed, post = startup_at_tt(project_copy(tmp_path / "clean"))
    assert "start_us=" in printed, printed
    assert "start_us = " in post, post


def test_planted_fault_gives_no_value(tmp_path):
    project = project_copy(tmp_path / "fault", PATCH)
    printed, post = startup_at_tt(project)
    assert "start_us=" not in printed, printed
    assert "start_us = " not in post, post
    assert "bias settles more than 3% away from its started current" in post, post
