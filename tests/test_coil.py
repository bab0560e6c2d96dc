import math
from pathlib import Path

import numpy as np
import pytest

from pamtia import coil

ROOT = Path(__file__).resolve().parents[1]


# Skin-effect branch (Kamgaing et al., equations 2, 3, 5 and 6)

def test_branch_dc_resistance_is_rm_parallel_rf():
    z = coil.branch_impedance(4.0, 0.48, 1e-9, 0.0)
    assert z.real == pytest.approx(4.0 * 0.48 / 4.48, rel=1e-12)
    assert z.real == pytest.approx(0.4286, abs=1e-4)
    assert z.imag == 0.0


def test_branch_dc_resistance_does_not_depend_on_lf():
    for lf in (1e-12, 1e-9, 1e-6):
        assert coil.branch_impedance(4.0, 0.48, lf, 1.0).real == pytest.approx(0.4286, abs=1e-4)


def test_branch_high_frequency_resistance_is_rm():
    assert coil.branch_impedance(4.0, 0.48, 1e-9, 1e15).real == pytest.approx(4.0, rel=1e-6)


@pytest.mark.parametrize("lf", [0.2e-9, 1e-9, 5e-9])
def test_branch_reactance_peak(lf):
    peak = (4.0 + 0.48) / lf
    assert coil.branch_impedance(4.0, 0.48, lf, peak).imag == pytest.approx(1.786, abs=1e-3)

    omega = peak * np.logspace(-2, 2, 4001)
    reactance = coil.branch_impedance(4.0, 0.48, lf, omega).imag
    assert omega[np.argmax(reactance)] == pytest.approx(peak, rel=1e-3)
    assert np.all(reactance > 0)


def test_fit_branch_meets_its_three_points():
    rm, rf, lf = coil.fit_branch(1.0, 1.2, 1.8, frequency=1e9)
    assert rm * rf / (rm + rf) == pytest.approx(1.0, rel=1e-12)
    resistance = coil.branch_impedance(rm, rf, lf, 2 * math.pi * 1e9).real
    assert resistance == pytest.approx(1.2, rel=1e-12)
    assert rm == 1.8


def test_fit_branch_refuses_a_falling_resistance():
    with pytest.raises(ValueError):
        coil.fit_branch(1.0, 0.9, 1.8)


# Physics of the model

def test_skin_depth_of_copper_at_1_ghz():
    assert coil.skin_depth(1.68e-8, 1e9) == pytest.approx(2.06e-6, rel=0.01)


def test_skin_factor_rises_with_frequency_and_starts_at_one():
    factors = [coil.skin_factor(0.0275, 1.26, f) for f in (0.0, 1e9, 10e9)]
    assert factors[0] == 1.0
    assert factors[0] < factors[1] < factors[2]
    # met5 is 1.26 um against a 3.0 um skin depth at 1 GHz: a rise of about a fifth
    assert factors[1] == pytest.approx(1.23, abs=0.01)


@pytest.mark.parametrize("shape, k1, k2", [("square", 2.34, 2.75), ("octagon", 2.25, 3.55)])
@pytest.mark.parametrize("turns, outer, width", [(2.0, 300.0, 20.0), (4.0, 200.0, 8.0)])
def test_current_sheet_agrees_with_modified_wheeler(shape, k1, k2, turns, outer, width):
    # Mohan et al. 1999 give both expressions; they agree within a few percent.
    geometry = coil.Geometry(turns, outer, width, 2.0, shape)
    wheeler = k1 * coil.MU0 * turns ** 2 * geometry.average * 1e-6 / (1 + k2 * geometry.fill)
    assert coil.current_sheet_inductance(geometry) == pytest.approx(wheeler, rel=0.05)


def test_series_and_parallel_temperature_coefficients():
    a = coil.Resistance(1.0, 3.5e-3, -7.5e-7)
    b = coil.Resistance(3.0, 1.0e-3, 0.0)
    total = coil.in_series(a, b)
    for temperature in (0.0, 100.0):
        assert total.at(temperature) == pytest.approx(a.at(temperature) + b.at(temperature),
                                                      rel=1e-12)
    both = coil.in_parallel(a, coil.Resistance(2.0, 3.424e-3, -7.739e-7))
    for temperature in (0.0, 100.0):
        exact = 1 / (1 / a.at(temperature) + 1 / (2.0 * (1 + 3.424e-3 * (temperature - 30)
                                                           - 7.739e-7 * (temperature - 30) ** 2)))
        assert both.at(temperature) == pytest.approx(exact, rel=1e-6)


def test_default_coil():
    model = coil.build()
    assert 4.9e-9 < model.ls < 5.1e-9
    assert model.quality(1e9, 27.0) >= 8.5
    assert model.rm * model.rf / (model.rm + model.rf) == pytest.approx(model.rdc, rel=1e-5)
    assert model.quality(1e9, 0.0) > model.quality(1e9, 27.0) > model.quality(1e9, 100.0)
    assert model.self_resonance() > 3e9
    assert model.geometry.area < 0.125e6


def test_self_resonance_of_an_lc():
    # Y11 with port 2 grounded is Ls with Cox + Cs across it, the shield's Rsi being small
    model = coil.build()
    expected = 1 / (2 * math.pi * math.sqrt(model.ls * (model.cox + model.cs)))
    assert model.self_resonance() == pytest.approx(expected, rel=0.02)


def test_shield_keeps_substrate_loss_out():
    shielded = coil.build(coil.Geometry(shield="poly"))
    bare = coil.build(coil.Geometry(shield="none"))
    assert shielded.quality() > bare.quality()


# Q from the model against ngspice on the written subcircuit

DECK = """coil Q check
.include coil.spice
Xcoil p1 0 0 coil
vcoil p1 0 dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
set temp = {temperature}
ac dec 4 100meg 10g
let y11 = -i(vcoil)
wrdata y11.txt y11
.endc
.end
"""


@pytest.mark.parametrize("temperature", [0.0, 27.0, 100.0])
def test_q_matches_ngspice(ngspice, tmp_path, temperature):
    assert coil.main(["--out", str(tmp_path / "coil.spice")]) == 0
    folder = ngspice(DECK.format(temperature=temperature))
    table = np.loadtxt(folder / "y11.txt", skiprows=1)
    frequency, y11 = table[:, 0], table[:, 1] + 1j * table[:, 2]
    assert len(frequency) == 9
    assert np.any(np.isclose(frequency, 1e9, rtol=1e-9))

    q_spice = -y11.imag / y11.real
    q_model = coil.build().quality(frequency, temperature)
    np.testing.assert_allclose(q_spice, q_model, rtol=1e-6)


# Written file

def test_committed_file_is_the_default_output(tmp_path):
    out = tmp_path / "coil.spice"
    assert coil.main(["--out", str(out)]) == 0
    assert out.read_bytes() == (ROOT / "spice" / "coil.spice").read_bytes()


def test_committed_tia_coil_is_its_named_output(tmp_path):
    out = tmp_path / "coil_tia.spice"
    assert coil.main(["--out", str(out), "--name", "coil_tia", "--turns", "1.75",
                      "--outer", "338", "--width", "48"]) == 0
    text = out.read_text()
    assert ".subckt coil_tia p1 p2 sub" in text and text.rstrip().endswith(".ends coil_tia")
    assert "--name coil_tia; do not edit" in text.splitlines()[0]
    assert out.read_bytes() == (ROOT / "spice" / "coil_tia.spice").read_bytes()


def test_first_line_names_the_command(tmp_path):
    out = tmp_path / "coil.spice"
    assert coil.main(["--out", str(out), "--turns", "2.5", "--outer", "350"]) == 0
    first = out.read_text().splitlines()[0]
    assert first.startswith("* Generated by python3 -m pamtia.coil ")
    assert "--turns 2.5 --outer 350" in first


def test_written_options_rebuild_the_same_file(tmp_path):
    first = tmp_path / "first.spice"
    assert coil.main(["--out", str(first), "--shape", "square", "--turns", "3",
                      "--outer", "300", "--width", "18", "--no-shunt"]) == 0
    options = first.read_text().splitlines()[0].split("pamtia.coil ")[1].split(";")[0].split()
    second = tmp_path / "second.spice"
    assert coil.main(["--out", str(second)] + options) == 0
    assert second.read_bytes() == first.read_bytes()


# Sizing

def test_size_meets_its_targets():
    geometry = coil.size(2.5e-9, q_min=8.5)
    model = coil.build(geometry)
    assert model.ls >= 2.5e-9
    assert model.quality() >= 8.5


def test_size_refuses_an_unreachable_q():
    with pytest.raises(coil.GeometryError, match="no octagon geometry"):
        coil.size(3e-9, q_min=30.0)


def test_cli_sizes_for_an_inductance(tmp_path, capsys):
    out = tmp_path / "coil.spice"
    assert coil.main(["--out", str(out), "--inductance", "2.5"]) == 0
    text = out.read_text()
    assert "Sized for Ls >= 2.5 nH and Q >= 8.5." in text
    assert ".subckt coil p1 p2 sub" in text


# Geometry that cannot be built

@pytest.mark.parametrize("change, message", [
    (dict(outer=0.0), "outer must be a positive number"),
    (dict(outer=-300.0), "outer must be a positive number"),
    (dict(width=0.0), "width must be a positive number"),
    (dict(spacing=-2.0), "spacing must be a positive number"),
    (dict(turns=0.0), "turns must be a positive number"),
    (dict(outer=float("nan")), "outer must be a positive number"),
    (dict(turns=0.5), "turns must be at least 1"),
    (dict(turns=2.1), "multiple of 0.125"),
    (dict(width=1.0), "below the met5 minimum"),
    (dict(spacing=1.0), "below the met5 minimum"),
    (dict(turns=8.0), "do not fit"),
    (dict(outer=120.0), "do not fit"),
    (dict(shape="circle"), "shape must be one of"),
    (dict(shield="metal1"), "shield must be poly or none"),
])
def test_bad_geometry_fails(change, message):
    with pytest.raises(coil.GeometryError, match=message):
        coil.build(coil.Geometry(**change))


def test_bad_geometry_fails_on_the_command_line(tmp_path, capsys):
    out = tmp_path / "coil.spice"
    assert coil.main(["--out", str(out), "--turns", "8"]) != 0
    assert "do not fit" in capsys.readouterr().err
    assert not out.exists()


def test_negative_size_fails_on_the_command_line(tmp_path, capsys):
    out = tmp_path / "coil.spice"
    assert coil.main(["--out", str(out), "--width", "-5"]) != 0
    assert "width must be a positive number" in capsys.readouterr().err
    assert not out.exists()


def test_inductance_with_geometry_fails(tmp_path):
    with pytest.raises(SystemExit) as exit_info:
        coil.main(["--out", str(tmp_path / "coil.spice"), "--inductance", "3", "--turns", "2"])
    assert exit_info.value.code != 0
