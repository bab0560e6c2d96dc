import importlib.util
from pathlib import Path

import pytest

from conftest import CASES

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("tabulate", ROOT / "benches" / "records" / "tabulate.py")
tabulate = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tabulate)


def run(tmp_path, folder=CASES / "overload", corners=("tt", "ss_hot")):
    out = tmp_path / "overload.rst"
    tabulate.main(["overload", str(folder), "--corners", *corners, "--out", str(out)])
    return out.read_text()


def test_bursts_in_order_with_their_figures(tmp_path):
    lines = [line for line in run(tmp_path).splitlines() if line.startswith(("1 mA", "5 mA"))]
    assert [line.split()[:3] for line in lines] == [
        ["1", "mA", "tt"], ["1", "mA", "ss_hot"], ["5", "mA", "tt"], ["5", "mA", "ss_hot"]]
    assert lines[1].split()[3:] == ["1.784", "756", "6.946"]


def test_where_the_loop_runs_out(tmp_path):
    text = run(tmp_path)
    assert "during the 5 mA burst it carries 874 uA at tt, 789 uA at ss_hot" in text


def test_a_corner_not_run_is_said(tmp_path):
    text = run(tmp_path, corners=("tt", "ff_cold"))
    assert "not run at ff_cold" in text
    assert "5 mA   ff_cold  not run" in text


def test_burst_suffixes():
    assert tabulate.burst("iburst=2m") == pytest.approx(2.0)
    assert tabulate.burst("iburst=0.003") == pytest.approx(3.0)
    assert tabulate.burst("iburst=500u") == pytest.approx(0.5)
    with pytest.raises(tabulate.RecordError):
        tabulate.burst("iavg=2m")
    with pytest.raises(tabulate.RecordError):
        tabulate.burst("iburst=two")


def test_a_log_without_figures_fails(tmp_path):
    folder = tmp_path / "empty"
    folder.mkdir()
    (folder / "overload.log").write_text("$ signoff sim x overload\nexit status 1 after 3 s\n")
    with pytest.raises(SystemExit, match="no overload figures"):
        run(tmp_path, folder=folder)
