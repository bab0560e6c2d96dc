"""The instance deck, run by itself in a copy as a user runs it."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def test_instance_deck_runs_alone(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    if not (Path(pdk_root) / LIBRARY).is_file():
        pytest.fail(f"{LIBRARY} is not under PDK_ROOT ({pdk_root})")

    # the deck and the netlists, as a user copies them
    (tmp_path / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "instance.sp", tmp_path / "benches")
    shutil.copytree(ROOT / "spice", tmp_path / "spice")
    (tmp_path / "benches" / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")

    # HOME in the copy, so that no one's own .spiceinit is read
    env = {"PATH": os.environ["PATH"], "HOME": str(tmp_path), "PDK_ROOT": pdk_root,
           "OMP_NUM_THREADS": "1"}
    result = subprocess.run(["ngspice", "-b", "instance.sp"], cwd=tmp_path / "benches", env=env,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not [line for line in output.splitlines() if "error" in line.lower()], output

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            assert match.group(1) not in figures, f"{match.group(1)} printed twice"
            figures[match.group(1)] = float(match.group(2))
    assert set(figures) == {"cm_v", "zt_dbohm"}, output
    assert 60 <= figures["zt_dbohm"] <= 70
    assert 0 < figures["cm_v"] < 1.8
