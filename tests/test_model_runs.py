"""The behavioural model against slips and loads that its bench must see."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pamtia import fit, measure, model

ROOT = Path(__file__).resolve().parent.parent
CARD = Path(__file__).parent / "cases" / "model" / "model_tt.inc"


# Coil

def coil_elements(path, temperature=27.0):
    """Element values of a generated coil subcircuit, metal at the given temperature."""
    text = path.read_text()
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "LRC" and not line.startswith("*"):
            values[fields[0]] = float(fields[3])
    metal = re.search(r"\.model coil_metal r tc1=(\S+) tc2=(\S+) tnom=(\S+)", text)
    tc1, tc2, nominal = (float(value) for value in metal.groups())
    delta = temperature - nominal
    for name in ("Rm", "Rf"):
        values[name] *= 1 + tc1 * delta + tc2 * delta ** 2
    return values


def coil_port_impedance(frequency, element):
    """Port 2 of the pi model with port 1 and the substrate at AC ground, as in the coil block run."""
    s = 2j * np.pi * np.asarray(frequency, float)
    skin = 1 / (1 / element["Rm"] + 1 / (element["Rf"] + s * element["Lf"]))
    series = 1 / (s * element["Ls"] + skin) + s * element["Cs"]
    substrate = 1 / (1 / (s * element["Cox2"]) + 1 / (1 / element["Rsi2"] + s * element["Csi2"]))
    return 1 / (series + substrate)


def test_fitted_coil_holds_through_its_self_resonance():
    sweep = np.logspace(7, np.log10(20e9), 401)
    impedance = coil_port_impedance(sweep, coil_elements(ROOT / "spice" / "coil.spice"))
    found = fit.fit_coil(sweep, impedance)
    fitted = fit.coil_impedance(sweep, found["r_coil"], found["l_coil"], found["c_coil"],
                                found["r_shunt"])

    # up to 1.5 times the ff_cold bandwidth, where the bench judges its fits
    judged = (sweep >= 1e8) & (sweep <= 4.5e9)
    error = np.abs(fitted[judged] / impedance[judged] - 1)
    assert np.max(error) < 0.10


# Model runs with a slip

def compile_model(source, folder):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not installed")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder.mkdir()
    (folder / "rx_frontend.va").write_text(source)
    result = subprocess.run(["openvaf", "rx_frontend.va", "-o", "rx_frontend.osdi"], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"openvaf failed:\n{result.stdout}\n{result.stderr}")
    shutil.copy(CARD, folder / "model.inc")
    shutil.copy(model.PATTERN, folder / model.PATTERN.name)
    return folder


def slipped(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


SLIPS = {
    # the sink pulls the wrong way, so the offset loop has positive feedback
    "loop_sign": ("I(pd, vss) <+ i_sink - i_sink0;", "I(pd, vss) <+ i_sink0 - i_sink;"),
    # the half circuit's factor taken twice, so each side's drive is a quarter
    # of gm: 6 dB of transimpedance lost
    "half_gain": ("y_pa = gm / 2 * v_bend_pa", "y_pa = gm / 4 * v_bend_pa"),
}


@pytest.mark.parametrize("slip", sorted(SLIPS))
def test_model_slip_fails_the_bench(tmp_path, slip):
    source = (ROOT / "model" / "rx_frontend.va").read_text()
    reference = model.compared_runs(compile_model(source, tmp_path / "reference"), "model")
    figures = model.compared_runs(compile_model(slipped(source, *SLIPS[slip]), tmp_path / "slip"),
                                  "model")

    # The reference model stands in for the transistors that it matches. The
    # sign slip must leave the step unsettled (its figure is then the run's
    # length, past the model_step row's 20 %); the gain slip must leave the
    # transimpedance more than the 0.5 dB of the model_gain row off.
    assert reference["step_settled"] == 1
    if slip == "loop_sign":
        assert figures["step_settled"] == 0
        assert figures["step_settle_us"] > 1.2 * reference["step_settle_us"]
    else:
        assert abs(figures["zt_dbohm"] - reference["zt_dbohm"]) > 0.5


# Output load

def test_model_bandwidth_follows_its_output_load(tmp_path):
    folder = compile_model((ROOT / "model" / "rx_frontend.va").read_text(), tmp_path / "model")
    deck = (model.DECKS / "model_ac.sp").read_text()
    bandwidth = {}
    for load in ("100f", "200f"):
        name = f"model_ac_{load}.sp"
        text = deck.replace("Cop outp 0 100f", f"Cop outp 0 {load}")
        text = text.replace("Con outn 0 100f", f"Con outn 0 {load}")
        (folder / name).write_text(text.replace("model_ac.raw", f"model_ac_{load}.raw"))
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
        if result.returncode != 0:
            pytest.fail(f"ngspice failed:\n{result.stdout}\n{result.stderr}")
        plot = model.load(folder, f"model_ac_{load}.raw")
        bandwidth[load] = measure.ac_figures(
            np.real(plot["frequency"]), plot["v(outp)"] - plot["v(outn)"])["bw_mhz"]

    # the transistors lose 22 % at tt
    assert bandwidth["200f"] < 0.9 * bandwidth["100f"]


# Overload

@pytest.mark.parametrize("anti_windup", [0, 1])
def test_integrator_holds_at_its_top_under_overload(tmp_path, anti_windup):
    folder = compile_model((ROOT / "model" / "rx_frontend.va").read_text(), tmp_path / "model")
    rail = 1.8 if anti_windup == 0 else 1.35
    card = (folder / "model.inc").read_text()
    card = slipped(card, "+ v_rail_hi=1.8\n+ anti_windup=0",
                   f"+ v_rail_hi={rail}\n+ anti_windup={anti_windup}")
    (folder / "model.inc").write_text(card)
    deck = (model.DECKS / "model_overload.sp").read_text()
    deck = slipped(deck, "write model_overload.raw v(outp) v(outn) v(pd) v(light)",
                   "write model_overload.raw v(outp) v(outn) v(pd) v(light) v(nfront#gate)")
    deck = slipped(deck, ".save v(outp) v(outn) v(pd) v(light)",
                   ".save v(outp) v(outn) v(pd) v(light) v(nfront#gate)")
    (folder / "model_overload.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "model_overload.sp"], cwd=folder, capture_output=True,
                            text=True)
    if result.returncode != 0:
        pytest.fail(f"ngspice failed:\n{result.stdout}\n{result.stderr}")
    plot = model.load(folder, "model_overload.raw")
    time = np.real(plot["time"])
    figures = measure.overload_figures(time, np.real(plot["v(outp)"] - plot["v(outn)"]),
                                       np.real(plot["v(pd)"]), np.real(plot["v(light)"]))
    gate = np.real(plot["v(nfront#gate)"])

    # 2 mA against a sink that tops out near 1.3 mA at tt: the gate sits at
    # the top within a few millivolts, as the transistors' does
    lit = (time > 6e-6) & (time < 11e-6)
    assert np.max(np.abs(gate[lit] - rail)) < 3e-3

    # After the light, without an anti-windup the OTA's input must first
    # return from where it wound up, as R_int and C_int take it, before the
    # gate leaves the rail (the transistors' left about 0.9 us after the
    # light at tt before the anti-windup); with one it leaves at once.
    left = time[(time > 11.2e-6) & (gate < rail - 0.01)][0] - 11.2e-6
    if anti_windup:
        assert left < 0.2e-6
    else:
        assert 0.4e-6 < left < 2e-6

    # the clamp holds the input near the transistors' 1.13 V, and the loop recovers
    assert 1.0 < figures["pd_peak_v"] < 1.25
    assert figures["recover_us"] < 10


# The post-amplifier coils' damper

def test_model_damper_takes_the_coils_peaking_out(tmp_path):
    """Without its damper the model's bandwidth rises, as the undamped front
    end's did (2041 against 1771 MHz at tt); with it on both sides the outputs
    stay antisymmetric."""
    bandwidth = {}
    for name, r_damp in (("damped", None), ("undamped", "1e12")):
        folder = compile_model((ROOT / "model" / "rx_frontend.va").read_text(), tmp_path / name)
        if r_damp:
            card = (folder / "model.inc").read_text()
            value = re.search(r"\+ r_damp=(\S+)", card).group(1)
            (folder / "model.inc").write_text(slipped(card, f"+ r_damp={value}",
                                                      f"+ r_damp={r_damp}"))
        shutil.copy(model.DECKS / "model_ac.sp", folder / "model_ac.sp")
        result = subprocess.run(["ngspice", "-b", "model_ac.sp"], cwd=folder, capture_output=True,
                                text=True)
        if result.returncode != 0:
            pytest.fail(f"ngspice failed:\n{result.stdout}\n{result.stderr}")
        plot = model.load(folder, "model_ac.raw")
        difference = plot["v(outp)"] - plot["v(outn)"]
        bandwidth[name] = measure.ac_figures(np.real(plot["frequency"]), difference)["bw_mhz"]
        # a damper on one side alone would leave 30 % of common mode at the outputs
        assert np.max(np.abs(plot["v(outp)"] + plot["v(outn)"]) / np.abs(difference)) < 1e-3
    assert bandwidth["undamped"] > 1.3 * bandwidth["damped"], bandwidth
