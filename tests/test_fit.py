import numpy as np
import pytest

from pamtia import fit

SWEEP = np.logspace(6, 10, 161)


def close(found, expected, tolerance=0.02):
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=tolerance), name


def test_tia_gives_back_its_poles_zero_and_gain():
    known = {"k": 1030.0, "f0": 2.2e9, "q": 0.75, "fz": 5e9, "fp": 4.5e9}
    response = fit.tia_response(SWEEP, **known)
    close(fit.fit_tia(SWEEP, response, high=10e9), known)


def test_tia_gain_is_not_off_by_two():
    response = fit.tia_response(SWEEP, 1000.0, 2e9, 0.7, 1e13, 8e9)
    found = fit.fit_tia(SWEEP, response, high=10e9)
    assert found["k"] == pytest.approx(1000.0, rel=0.02)
    assert found["worst"] < 0.01


def test_input_gives_back_c_r_and_l():
    known = {"c_in": 330e-15, "r_in": 209.0, "l_in": 8e-9}
    impedance = fit.input_impedance(SWEEP, **known)
    close(fit.fit_input(SWEEP, impedance, high=5e9), known)


def test_postamp_gives_back_gm_load_and_pole():
    coil = {"r_coil": 3.6, "l_coil": 5.2e-9, "c_coil": 490e-15, "r_shunt": 2.6}
    known = {"gm": 5.2e-3, "r_load": 400.0, "c_out": 150e-15, "r_pair": 2000.0, "f_gm": 6e9}
    gain = fit.postamp_gain(SWEEP, **known, **coil)
    close(fit.fit_postamp(SWEEP, gain, high=10e9, **coil), known)


def test_postamp_with_a_damper_gives_back_gm_load_and_pole():
    coil = {"r_coil": 3.6, "l_coil": 5.2e-9, "c_coil": 490e-15, "r_shunt": 2.6, "r_damp": 33.0}
    known = {"gm": 5.2e-3, "r_load": 400.0, "c_out": 150e-15, "r_pair": 2000.0, "f_gm": 6e9}
    gain = fit.postamp_gain(SWEEP, **known, **coil)
    close(fit.fit_postamp(SWEEP, gain, high=10e9, **coil), known)


def test_a_damper_across_the_coil_flattens_the_load():
    """33 ohm across 5.2 nH takes the load's 25 % rise near 2.8 GHz to under 1 %."""
    coil = {"r_coil": 3.6, "l_coil": 5.2e-9, "c_coil": 490e-15, "r_shunt": 2.6}
    bare = np.abs(fit.load_impedance(SWEEP, 400.0, 150e-15, 2000.0, **coil))
    damped = np.abs(fit.load_impedance(SWEEP, 400.0, 150e-15, 2000.0, **coil, r_damp=33.0))
    assert damped[0] == pytest.approx(bare[0], rel=0.01)
    assert np.max(bare) > bare[0] * 1.2
    assert np.max(damped) < damped[0] * 1.01


def test_coil_gives_back_r_l_c_and_its_shunt_loss():
    known = {"r_coil": 3.6, "l_coil": 5.2e-9, "c_coil": 490e-15, "r_shunt": 2.6}
    impedance = fit.coil_impedance(SWEEP, **known)
    close(fit.fit_coil(SWEEP, impedance), known)


def test_integrator_gives_back_unity_gain_and_filter():
    sweep = np.logspace(0, 8, 161)
    known = {"f_int": 86e3, "a_int": 2000.0, "f_gate": 1.1e6}
    found = fit.fit_integrator(sweep, fit.integrator(sweep, **known), high=1e7)
    close(found, known)
    assert found["sign"] == 1.0


def test_noise_gives_back_floor_and_rise():
    density = np.sqrt((8e-12) ** 2 + (2 * np.pi * SWEEP * 1.07e-21) ** 2)
    found = fit.fit_noise(SWEEP, density)
    assert found["in_white"] == pytest.approx(8e-12, rel=0.02)
    assert found["en_c"] == pytest.approx(1.07e-21, rel=0.02)


def test_integrated_white_noise():
    sweep = np.linspace(1e6, 1e9, 1001)
    assert fit.integrated_noise(sweep, np.full(sweep.shape, 8e-12)) == pytest.approx(
        8e-12 * np.sqrt(1e9 - 1e6), rel=1e-6)


STATIC = ("a0", "k2", "x_bend", "v_hi", "v_lo", "m")


def test_static_curve_gives_back_gain_bend_even_term_and_clip():
    drive = np.linspace(-0.8, 0.8, 321)
    known = {"a0": 2.1, "k2": -0.02, "x_bend": 0.5, "v_hi": 0.64, "v_lo": 0.70, "m": 9.8}
    found = fit.fit_static_curve(drive, fit.static_curve(drive, **known) + 0.01)
    close(found, known, 1e-3)
    assert found["worst"] < 1e-6


def test_static_curve_is_fitted_within_its_span_only():
    # a fold past the span leaves the fit within it alone
    drive = np.linspace(-600e-6, 600e-6, 121)
    known = {"a0": 1000.0, "k2": 90.0, "x_bend": 1e-3, "v_hi": 0.42, "v_lo": 0.37, "m": 14.0}
    curve = fit.static_curve(drive, **known)
    curve[drive < -520e-6] = 0.0
    found = fit.fit_static_curve(drive, curve, limit=500e-6)
    close(found, known, 1e-3)


def test_static_curve_refuses_a_falling_transfer():
    drive = np.linspace(-0.4, 0.4, 161)
    with pytest.raises(fit.FitError):
        fit.fit_static_curve(drive, -drive)


def test_harmonics_of_a_square_term():
    # x + 0.1 x^2 at amplitude 1: HD2 is 0.05, -26.0 dB, and no HD3
    hd2, hd3 = fit.harmonics_db(lambda x: x + 0.1 * x ** 2, 1.0)
    assert hd2 == pytest.approx(20 * np.log10(0.05), abs=1e-6)
    assert hd3 < -200


def test_distortion_gives_back_its_zero_and_pole():
    sweep = np.array([30e6, 100e6, 300e6, 600e6])
    k2_tia, k2_post = 48.0, -16.0
    rise = fit.distortion_rise(2 * sweep, 500e6, 20e9)
    hd2 = -56.0 + 20 * np.log10(np.abs(k2_tia * rise + k2_post) / (k2_tia + k2_post))
    found = fit.fit_distortion(sweep, hd2, -56.0, k2_tia, k2_post)
    assert found["f_hd"] == pytest.approx(500e6, rel=1e-3)
    assert found["f_hd_top"] == pytest.approx(20e9, rel=1e-2)
    assert found["worst_db"] < 1e-6


def test_distortion_error_is_judged_on_the_heaviest_points():
    sweep = np.array([30e6, 100e6, 300e6, 600e6])
    rise = fit.distortion_rise(2 * sweep, 500e6, 20e9)
    hd2 = -56.0 + 20 * np.log10(np.abs(48.0 * rise - 16.0) / 32.0)
    hd2[1] -= 10
    found = fit.fit_distortion(sweep, hd2, -56.0, 48.0, -16.0, weight=(0.01, 0.01, 1, 1))
    assert found["worst_db"] < 0.2
    assert found["error_db"][1] > 9


def test_sink_gives_back_its_square_law_and_ceiling():
    gate = np.linspace(0.55, 1.8, 126)
    known = {"vth": 0.6, "beta": 16e-3, "r_s": 530.0, "n": 1.25, "i_top": 1.3e-3, "m_top": 6.6}
    current = fit.sink_current(gate, *[known[name] for name in fit.SINK])
    found = fit.fit_sink(gate, current)
    close(found, known, 1e-3)
    assert found["worst"] < 1e-6


def test_sink_ceiling_follows_its_drain():
    known = {"vth": 0.6, "beta": 16e-3, "r_s": 530.0, "n": 1.25, "i_top": 1.3e-3, "m_top": 6.6}
    values = [known[name] for name in fit.SINK]
    gate = np.linspace(0.55, 1.8, 126)
    drain = np.linspace(0.1, 2.0, 96)
    current = np.concatenate((fit.sink_current(gate, *values),
                              fit.sink_current(1.8, *values, drain=drain)))
    found = fit.fit_sink(np.concatenate((gate, np.full(drain.shape, 1.8))), current,
                         drain=np.concatenate((np.ones(gate.shape), drain)))
    close(found, known, 1e-3)

    # with the drain at a tenth of the input's level the sink carries a tenth of its ceiling
    assert fit.sink_current(1.8, *values, drain=0.1) == pytest.approx(1.3e-4, rel=0.01)


INPUT = {"v_floor": 0.23, "v_ceiling": 1.44, "r_f": 1560.0, "i_clamp": 350e-6, "r_clamp": 190.0,
         "i_turn": 160e-6, "v_turn": 0.03}


def test_input_static_gives_back_floor_ceiling_and_clamp():
    current = np.linspace(-0.7e-3, 3e-3, 371)
    voltage = fit.input_static(current, 0.706, 150.0, **INPUT)
    found = fit.fit_input_static(current, voltage, 0.706, 150.0)
    close(found, INPUT, 0.02)
    assert found["worst"] < 1e-4


def test_input_static_holds_the_loop_law_near_rest():
    # the operating point and the small-signal input are the loop's
    current = np.array([-1e-6, 0.0, 1e-6])
    voltage = fit.input_static(current, 0.706, 150.0, **INPUT)
    assert voltage[1] == pytest.approx(0.706, abs=1e-6)
    assert (voltage[2] - voltage[0]) / 2e-6 == pytest.approx(150.0, rel=1e-3)


def test_input_static_without_a_clamp_keeps_rf():
    # the extraction before the clamp is drawn: the floor plus Rf's drop alone
    current = np.linspace(-0.7e-3, 3e-3, 371)
    known = dict(INPUT, i_clamp=1.0)
    voltage = fit.input_static(current, 0.706, 150.0, **known)
    found = fit.fit_input_static(current, voltage, 0.706, 150.0)
    assert found["worst"] < 5e-3
    assert found["r_f"] == pytest.approx(1560.0, rel=0.02)
    assert found["i_clamp"] > 3e-3


def test_sink_transconductance_is_the_slope():
    known = {"vth": 0.6, "beta": 16e-3, "r_s": 530.0, "n": 1.25, "i_top": 1.3e-3, "m_top": 6.6}
    values = [known[name] for name in fit.SINK]
    slope = (fit.sink_current(0.9001, *values) - fit.sink_current(0.8999, *values)) / 2e-4
    assert fit.sink_transconductance(0.9, known) == pytest.approx(slope, rel=1e-6)


def test_sink_noise_gives_back_its_terms():
    sweep = np.logspace(6, 9, 61)
    thermal = 4 * 1.380649e-23 * 300.15
    known = {"in_sink0": 2e-12, "gamma_s": 1.5, "k_gate": 3e-6, "a_gate": 1.6}
    conductances = [0.45e-3, 1.15e-3, 1.28e-3]
    densities = [np.sqrt(known["in_sink0"] ** 2 + thermal * known["gamma_s"] * g
                         + known["k_gate"] * g ** 2 / sweep ** known["a_gate"])
                 for g in conductances]
    found = fit.fit_sink_noise(sweep, densities, conductances)
    close(found, known, 1e-3)
    assert found["worst"] < 1e-6


def test_sink_noise_refuses_a_different_sweep():
    sweep = np.logspace(6, 9, 61)
    with pytest.raises(fit.FitError):
        fit.fit_sink_noise(sweep, [np.full(61, 5e-12), np.full(60, 5e-12)], [0.4e-3, 1e-3])


def test_integrator_keeps_its_sign():
    sweep = np.logspace(0, 6, 121)
    found = fit.fit_integrator(sweep, -fit.integrator(sweep, 86e3, 2000.0, 1.1e6))
    assert found["sign"] == -1.0
    assert found["f_int"] == pytest.approx(86e3, rel=0.02)


@pytest.mark.parametrize("garble", ["nan", "short", "falling", "zero"])
def test_garbled_response_fails(garble):
    sweep = SWEEP.copy()
    response = fit.tia_response(sweep, 1000.0, 2e9, 0.7, 1e13, 8e9)
    if garble == "nan":
        response[40] = np.nan
    elif garble == "short":
        sweep, response = sweep[:5], response[:5]
    elif garble == "falling":
        sweep = sweep[::-1]
    else:
        response[10] = 0
    with pytest.raises(fit.FitError):
        fit.fit_tia(sweep, response)


def test_noise_refuses_a_negative_density():
    density = np.full(SWEEP.shape, 8e-12)
    density[3] = -1e-12
    with pytest.raises(fit.FitError):
        fit.fit_noise(SWEEP, density)
