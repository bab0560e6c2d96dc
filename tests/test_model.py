import subprocess
from pathlib import Path

import pytest

from pamtia import model

CASES = Path(__file__).parent / "cases" / "model"


def test_split_cuts_the_post_amplifier_gates_only():
    text = model.split_core((CASES / "cells.spice").read_text(), expected=2)
    lines = text.splitlines()
    assert lines[1].endswith("ipa tap_m tap_r pa_inn pa_inp")
    assert lines[1].startswith(".subckt tia_core_split ")
    assert lines[2].split()[2] == "pa_inn"
    assert lines[3].split()[2] == "pa_inp"
    # the tap resistor and the wire capacitor stay on the TIA's side
    assert lines[4].split()[1] == "tap_m"
    assert lines[6].split()[1] == "tap_m"
    assert lines[-1] == ".ends tia_core_split"


def test_split_fails_on_the_wrong_device_count():
    with pytest.raises(model.BenchError, match="found 2"):
        model.split_core((CASES / "cells.spice").read_text(), expected=20)


def test_split_cuts_the_schematic_post_amplifier_at_its_ports():
    text = model.split_core((CASES / "cells_schematic.spice").read_text())
    lines = text.splitlines()
    assert "Xpost vdd vss pa_inp pa_inn outp outn lp ln ipa postamp" in lines
    # the tap resistor stays on the TIA's side, and the subcircuit itself is untouched
    assert "XRb1 out_m tap_m vss sky130_fd_pr__res_high_po_5p73 l=4.89" in lines
    assert "XM3 outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10" in lines


def test_split_fails_when_a_post_amplifier_input_reaches_more_than_a_gate():
    text = (CASES / "cells_schematic.spice").read_text().replace("XRs1 sp sn", "XRs1 inp sn")
    with pytest.raises(model.BenchError, match="reaches more than a gate"):
        model.split_core(text)


def test_split_fails_without_the_core():
    with pytest.raises(model.BenchError, match="no tia_core"):
        model.split_core(".subckt dcoc a b\n.ends dcoc\n", expected=0)


def test_top_level_drops_includes():
    text = model.top_level(".include tia_core.spice\n.subckt rx_frontend vdd vss pd outp outn\n"
                           ".ends rx_frontend\n")
    assert ".include" not in text and ".subckt rx_frontend" in text


def test_top_level_needs_the_front_end():
    with pytest.raises(model.BenchError):
        model.top_level(".include tia_core.spice\n")


def test_prints_are_read_and_a_garbled_value_fails(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("v(in) = 6.927743e-01\ni(vdd) = -4.9e-03\n")
    assert model.need(model.read_prints(path), ["v(in)", "i(vdd)"], "op") == [0.6927743, -4.9e-3]
    path.write_text("v(in) = 6.9x\n")
    with pytest.raises(model.BenchError, match="cannot read"):
        model.read_prints(path)
    path.write_text("v(in) = 0.69\n")
    with pytest.raises(model.BenchError, match="missing i\\(vdd\\)"):
        model.need(model.read_prints(path), ["v(in)", "i(vdd)"], "op")


def fake_ngspice(behaviour):
    """Stands in for ngspice: writes the first deck's results as behaviour says."""

    def run(command, cwd, stdout, stderr):
        folder = Path(cwd)
        if behaviour == "garbled":
            (folder / "tia_op.txt").write_text("v(in) = nan-ish\n")
            for name in ("tia_noise.raw", "tia_ac.raw", "tia_zout.raw", "tia_dc.raw",
                         "tia_input.raw"):
                (folder / name).write_text("not a raw file\n")
        elif behaviour == "crash":
            stdout.write("Error: no such vector v(xcore.tap_m)\n")
        return subprocess.CompletedProcess(command, 0)

    return run


@pytest.mark.parametrize("behaviour, message", [
    ("missing", "wrote no tia_op.txt"),
    ("garbled", "cannot read"),
    ("crash", "ngspice failed"),
])
def test_bench_fails_on_a_missing_or_garbled_block_result(tmp_path, monkeypatch, capsys,
                                                          behaviour, message):
    osdi = tmp_path / "build" / "rx_frontend.osdi"
    osdi.parent.mkdir()
    osdi.write_bytes(b"\0")
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setattr(model, "CUT_DEVICES", 2)
    monkeypatch.setattr(model, "SOURCE", tmp_path / "absent.va")
    monkeypatch.setattr(model.subprocess, "run", fake_ngspice(behaviour))
    status = model.main(["--dir", str(run), "--header", str(CASES / "header.spice"),
                         "--netlist", str(CASES / "cells.spice"), "--vdd", "1.8",
                         "--osdi", str(osdi)])
    out, err = capsys.readouterr()
    assert status == 1
    assert message in err
    assert "bw_error_pct" not in out


def test_bench_fails_without_the_compiled_model(tmp_path, capsys):
    status = model.main(["--dir", str(tmp_path), "--header", str(CASES / "header.spice"),
                         "--netlist", str(CASES / "cells.spice"), "--vdd", "1.8",
                         "--osdi", str(tmp_path / "absent.osdi")])
    assert status == 1
    assert "run make build" in capsys.readouterr().err


def test_bench_needs_its_folder_and_netlists(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 2
