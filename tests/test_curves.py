import math

import numpy as np
import pytest

from conftest import write_ascii_raw
from pamtia import curves
from pamtia.measure import MeasureError

SWEEP = np.logspace(6, math.log10(3e9), 349)


def low_pass(frequency, pole):
    return 1 / (1 + 1j * frequency / pole)


def first_order_delay(frequency, pole):
    return 1 / (2 * math.pi * pole) / (1 + (frequency / pole) ** 2)


# Group delay

def test_group_delay_of_a_pole():
    delay = curves.group_delay(SWEEP, low_pass(SWEEP, 1e9))
    inside = (SWEEP > 2e6) & (SWEEP < 2e9)
    assert delay[inside] == pytest.approx(first_order_delay(SWEEP[inside], 1e9), rel=2e-3)


def test_delay_variation_of_a_pole():
    figures = curves.delay_figures(SWEEP, 1e3 * low_pass(SWEEP, 1e9))
    exact = first_order_delay(10e6, 1e9) - first_order_delay(1e9, 1e9)
    assert figures["gd_var_ps"] == pytest.approx(exact * 1e12, rel=2e-3)
    assert figures["gd_10mhz_ps"] == pytest.approx(159.14, abs=0.05)
    assert figures["gd_1ghz_ps"] == pytest.approx(79.58, abs=0.2)


def test_pure_delay_does_not_vary():
    figures = curves.delay_figures(SWEEP, np.exp(-2j * math.pi * SWEEP * 300e-12))
    assert figures["gd_10mhz_ps"] == pytest.approx(300, rel=1e-6)
    assert figures["gd_var_ps"] == pytest.approx(0, abs=1e-3)


def test_delay_band_outside_the_sweep_fails():
    frequency = np.logspace(7.5, 9.5, 201)
    with pytest.raises(MeasureError, match="does not hold"):
        curves.delay_figures(frequency, low_pass(frequency, 1e9))


# Low-frequency cutoff

def test_low_cutoff_of_a_high_pass():
    frequency = np.logspace(2, math.log10(20e6), 267)
    corner = 150e3
    response = 2e3 * (1j * frequency / corner) / (1 + 1j * frequency / corner)
    # the reference at 10 MHz sits 0.001 dB under the pass band
    assert curves.low_cutoff(frequency, response) == pytest.approx(corner, rel=5e-3)


def test_low_cutoff_without_a_fall_fails():
    frequency = np.logspace(2, math.log10(20e6), 267)
    with pytest.raises(MeasureError, match="never falls"):
        curves.low_cutoff(frequency, np.ones_like(frequency, complex))


# Output impedance

def test_impedance_of_r_parallel_c():
    frequency = np.logspace(6, 10, 201)
    impedance = 300 / (1 + 2j * math.pi * frequency * 300 * 200e-15)
    figures = curves.impedance_figures(frequency, impedance)
    assert figures["zout_10mhz_ohm"] == pytest.approx(300, rel=1e-3)
    corner_ratio = 2 * math.pi * 1e9 * 300 * 200e-15
    assert figures["zout_1ghz_ohm"] == pytest.approx(300 / math.hypot(1, corner_ratio), rel=2e-3)
    assert figures["zout_peak_mhz"] == pytest.approx(1)


# Step settling

def step_record(tau, amplitude=0.8, end=10e-6):
    time = np.linspace(0, end, 20001)
    after = np.maximum(time - curves.STEP_AT, 0)
    signal = 0.002 + np.where(time > curves.STEP_AT, amplitude * np.exp(-after / tau), 0)
    return time, signal


def test_settling_of_an_exponential():
    tau = 0.7e-6
    figures = curves.settling(*step_record(tau))
    assert figures["settle_us"] == pytest.approx(tau * math.log(0.8 / 10e-3) * 1e6, abs=0.002)
    assert figures["excursion_mv"] == pytest.approx(800, rel=1e-3)
    assert abs(figures["offset_end_mv"]) < 0.01


def test_settling_too_slow_fails():
    with pytest.raises(MeasureError, match="not settled"):
        curves.settling(*step_record(2e-6))


def test_step_reads_the_raw_file(tmp_path, capsys):
    time, signal = step_record(0.5e-6)
    write_ascii_raw(tmp_path / "step.raw", "Transient Analysis",
                    {"time": time, "v(outp)": signal / 2, "v(outn)": -signal / 2})
    assert curves.main(["step", "--dir", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["settle_us", "excursion_mv",
                                                        "offset_end_mv"]
