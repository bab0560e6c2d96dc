import pytest

from conftest import CASES
from pamtia import pd_range
from pamtia.pd_range import RecordError

ARGS = ["--corners", "tt", "--cpd", "100f", "350f", "--rser", "0", "100"]


def run(tmp_path, log, *args):
    commit = tmp_path / "commit"
    commit.write_text("0a8bee4\n")
    out = tmp_path / "pd_range.rst"
    status = pd_range.main([str(log), "--commit", str(commit), "--out", str(out), *(args or ARGS)])
    return status, out


def test_spice_numbers():
    assert pd_range.spice_number("100f") == pytest.approx(100e-15)
    assert pd_range.spice_number("1.5k") == pytest.approx(1500)
    assert pd_range.spice_number("2meg") == pytest.approx(2e6)
    assert pd_range.spice_number("100.0") == 100
    with pytest.raises(RecordError):
        pd_range.spice_number("100ff")


def test_table_holds_each_run(tmp_path):
    status, out = run(tmp_path, CASES / "pd_range.log")
    assert status == 0
    text = out.read_text()
    assert "commit 0a8bee4" in text
    assert "Schematic of tia_core, coil_tia, coil, dcoc, bias" in text
    assert "# exit 0, 7 s" in text
    assert "tt      350       0           65.38       1684             0.52          265.9" in text
    assert "tt      100       100         65.38       2798             0.00          254.1" in text


def test_failed_run_fails(tmp_path):
    status, out = run(tmp_path, CASES / "pd_range_failed.log")
    assert status == 1
    assert not out.exists()


def test_cut_log_fails(tmp_path):
    log = tmp_path / "cut.log"
    log.write_text("".join((CASES / "pd_range.log").read_text().splitlines(True)[:-1]))
    assert run(tmp_path, log)[0] == 1


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "garbled.log"
    log.write_text((CASES / "pd_range.log").read_text().replace("bw_mhz=1366.3", "bw_mhz 1366.3"))
    assert run(tmp_path, log)[0] == 1


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "short.log"
    log.write_text((CASES / "pd_range.log").read_text().replace(", irms_na=278.22", "").replace(
        "irms_na=278.22, ", ""))
    assert run(tmp_path, log)[0] == 1


def test_missing_run_fails(tmp_path):
    args = ["--corners", "tt", "--cpd", "100f", "250f", "--rser", "0", "100"]
    assert run(tmp_path, CASES / "pd_range.log", *args)[0] == 1


def test_missing_log_fails(tmp_path):
    assert run(tmp_path, tmp_path / "none.log")[0] == 1


def test_missing_commit_fails(tmp_path):
    out = tmp_path / "pd_range.rst"
    status = pd_range.main([str(CASES / "pd_range.log"), "--commit", str(tmp_path / "none"),
                            "--out", str(out), *ARGS])
    assert status == 1
