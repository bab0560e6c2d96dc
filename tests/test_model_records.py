"""HD2 and HD3 beside THD in the model's linearity records."""

import csv
import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, write_ascii_raw

ROOT = Path(__file__).resolve().parent.parent
CASE = CASES / "model" / "records"
SPEC = importlib.util.spec_from_file_location("model_records",
                                              ROOT / "benches" / "records" / "model_records.py")
model_records = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_records)

# the transistor points' run folders, as signoff sim names them
RUNS = {"thd/spec/thd/tt_iavg_0.00025": (-40.0, -50.0),
        "thd_points/spec/thd_points/tt_iavg_500u_ipp_500u": (-35.0, -30.0),
        "thd_points/spec/thd_points/tt_iavg_500u_ipp_1000u": (-30.0, -20.0)}


def sine_with_harmonics(path, hd2_db, hd3_db):
    time = np.linspace(0, 60e-9, 6001)
    phase = 2 * np.pi * 100e6 * time
    signal = 0.3 * (np.sin(phase) + 10 ** (hd2_db / 20) * np.sin(2 * phase)
                    + 10 ** (hd3_db / 20) * np.sin(3 * phase))
    path.parent.mkdir(parents=True)
    write_ascii_raw(path, "Transient Analysis", {"time": time, "v(outp)": signal / 2,
                                                 "v(outn)": -signal / 2})


def records(tmp_path, runs=RUNS):
    folder = tmp_path / "records"
    (folder / "model_linearity").mkdir(parents=True)
    (folder / "model").mkdir()
    shutil.copy(CASE / "points.csv", folder / "model_linearity" / "points.csv")
    for name in ("linearity.log", "thd.log", "thd_points.log"):
        shutil.copy(CASE / name, folder / "model" / name)
    for run, (hd2, hd3) in runs.items():
        sine_with_harmonics(folder / "model" / run / "thd.raw", hd2, hd3)
    doc = tmp_path / "doc"
    doc.mkdir()
    model_records.linearity_tables(folder, ["tt"], "make model-records", doc)
    return doc


def rows(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def test_model_points_carry_hd2_and_hd3(tmp_path):
    doc = records(tmp_path)
    point = {(row["iavg_ua"], row["amplitude_ua_pp"]): row
             for row in rows(doc / "model_linearity.csv")}
    assert point["500", "1000"]["hd2_dbc"] == "-33.000"
    assert point["500", "1000"]["hd3_dbc"] == "-19.400"
    assert point["375", "50"]["hd2_dbc"] == ""
    text = (doc / "model_linearity.rst").read_text()
    for title in ("THD of the model", "HD2 of the model", "HD3 of the model"):
        assert f"{title} at 100 MHz (dBc)" in text


def test_transistor_points_take_hd2_and_hd3_from_their_runs(tmp_path):
    doc = records(tmp_path)
    found = {row["amplitude_ua_pp"]: row for row in rows(doc / "transistor_thd.csv")}
    for amplitude, (hd2, hd3) in zip(("200", "500", "1000"), RUNS.values()):
        assert float(found[amplitude]["hd2_dbc"]) == pytest.approx(hd2, abs=0.01)
        assert float(found[amplitude]["hd3_dbc"]) == pytest.approx(hd3, abs=0.01)
    assert found["1000"]["thd_dbc"] == "-19.000"
    assert found["1000"]["model_hd2_dbc"] == "-33.000"
    assert found["200"]["model_hd3_dbc"] == "-48.400"
    assert "HD2, transistors (dBc)" in (doc / "model_linearity.rst").read_text()


def test_a_missing_transistor_run_keeps_its_thd_and_says_so(tmp_path):
    runs = {run: levels for run, levels in RUNS.items() if "1000u" not in run}
    doc = records(tmp_path, runs)
    found = {row["amplitude_ua_pp"]: row for row in rows(doc / "transistor_thd.csv")}
    assert found["1000"]["thd_dbc"] == "-19.000"
    assert found["1000"]["hd2_dbc"] == ""
    assert found["1000"]["note"].startswith("no HD2 or HD3:")
