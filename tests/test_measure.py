import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, write_ascii_raw
from pamtia import measure, pam4
from pamtia.measure import MeasureError

ROOT = Path(__file__).parent.parent


def cli(*args, env_dir=None):
    env = {"PATH": "/usr/bin:/bin", "PYTHONPATH": str(ROOT)}
    if env_dir is not None:
        env["SIGNOFF_DIR"] = str(env_dir)
    return subprocess.run([sys.executable, "-m", "pamtia.measure", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = [line.split(" = ") for line in result.stdout.splitlines()]
    return [(name, float(value)) for name, value in lines]


# AC

def two_pole(frequency, gain, natural, quality):
    s = 2j * np.pi * frequency
    wn = 2 * np.pi * natural
    return gain * wn ** 2 / (s ** 2 + s * wn / quality + wn ** 2)


def sweep(start=1.3e6, stop=2e10, per_decade=37):
    return np.logspace(np.log10(start), np.log10(stop), int(per_decade * np.log10(stop / start)))


def test_ac_butterworth():
    frequency = sweep()
    result = measure.ac_figures(frequency, two_pole(frequency, 1800, 1e9, 1 / math.sqrt(2)))
    assert result["zt_dbohm"] == pytest.approx(20 * math.log10(1800), abs=0.01)
    assert result["bw_mhz"] == pytest.approx(1000, rel=0.005)
    assert result["peaking_db"] == pytest.approx(0, abs=0.01)


def test_ac_peaked():
    frequency = sweep(per_decade=400)
    quality = 1.0
    result = measure.ac_figures(frequency, two_pole(frequency, 1800, 1e9, quality))
    peak = 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality ** 2)))
    ratio = math.sqrt(1 - 1 / (2 * quality ** 2) + math.sqrt((1 - 1 / (2 * quality ** 2)) ** 2 + 1))
    assert result["peaking_db"] == pytest.approx(peak, abs=0.01)
    assert result["bw_mhz"] == pytest.approx(1000 * ratio, rel=0.002)


def test_ac_reference_is_interpolated_at_10mhz():
    # a high-pass at 3 MHz makes the 10 MHz value differ from the plateau
    frequency = sweep(start=1.1e6)
    s = 2j * np.pi * frequency
    zt = two_pole(frequency, 1800, 1e9, 0.5) * s / (s + 2 * np.pi * 3e6)
    expected = 1800 * 10 / math.sqrt(100 + 9) / (1 + (1e-2) ** 2)
    result = measure.ac_figures(frequency, zt)
    assert result["zt_dbohm"] == pytest.approx(20 * math.log10(expected), abs=0.01)


def notched(frequency, depth):
    s = 2j * np.pi * frequency
    wn = 2 * np.pi * 300e6
    notch = (s ** 2 + s * wn * depth / 0.5 + wn ** 2) / (s ** 2 + s * wn / 0.5 + wn ** 2)
    return two_pole(frequency, 1800, 1.5e9, 0.7) * notch


def first_fall(response, low=10e6, high=1e11):
    level = abs(response(np.array([low]))[0]) / math.sqrt(2)
    probe = np.logspace(math.log10(low), math.log10(high), 20001)
    index = np.nonzero(np.abs(response(probe)) < level)[0][0]
    low, high = probe[index - 1], probe[index]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(response(np.array([middle]))[0]) < level:
            high = middle
        else:
            low = middle
    return low


@pytest.mark.parametrize("depth", [1 / 16, 0.8])
def test_ac_bandwidth_is_the_first_crossing(depth):
    # a deep notch falls 3 dB before the corner, a shallow one does not
    frequency = sweep(per_decade=300)

    def response(frequency):
        return notched(frequency, depth)

    expected = first_fall(response)
    assert (expected < 300e6) == (depth < 0.5)
    result = measure.ac_figures(frequency, response(frequency))
    assert result["bw_mhz"] == pytest.approx(expected / 1e6, rel=0.002)


def test_ac_sign_and_difference():
    frequency = sweep()
    zt = two_pole(frequency, 1800, 1e9, 0.7)
    assert np.allclose(measure.transimpedance(zt / 2, -zt / 2), zt)
    assert measure.ac_figures(frequency, measure.transimpedance(zt, zt / 2))["zt_dbohm"] == \
        pytest.approx(20 * math.log10(900), abs=0.01)


def test_ac_fails_without_a_corner():
    frequency = sweep(stop=5e8)
    with pytest.raises(MeasureError, match="3 dB"):
        measure.ac_figures(frequency, two_pole(frequency, 1800, 1e9, 0.7))


def test_ac_fails_outside_sweep():
    frequency = sweep(start=2e7)
    with pytest.raises(MeasureError, match="outside"):
        measure.ac_figures(frequency, two_pole(frequency, 1800, 1e9, 0.7))


def test_ac_fails_on_nan():
    frequency = sweep()
    zt = two_pole(frequency, 1800, 1e9, 0.7)
    zt[40] = np.nan
    with pytest.raises(MeasureError):
        measure.ac_figures(frequency, zt)


# Rise past the 1 dB edge

def shaped(corners, start=1.3e6, stop=2e10):
    """Response whose dB value runs straight in log frequency between the corners, each
    of which is also a sweep point."""
    corner_frequency, corner_db = (np.array(values, float) for values in zip(*corners))
    frequency = np.union1d(sweep(start, stop), corner_frequency)
    db = np.interp(np.log10(frequency), np.log10(corner_frequency), corner_db)
    return frequency, 1800 * 10 ** (db / 20)


def rise(corners):
    return measure.ac_figures(*shaped(corners))["rise_db"]


@pytest.mark.parametrize("quality", [0.5, 1 / math.sqrt(2), 1.0])
def test_rise_of_a_clean_two_pole_is_zero(quality):
    # Q of 1 peaks 1.25 dB before the edge, which must not count
    frequency = sweep(per_decade=100)
    result = measure.ac_figures(frequency, two_pole(frequency, 1800, 1e9, quality))
    assert result["rise_db"] == 0.0


def test_rise_of_a_known_resonance():
    corners = [(1e6, 0), (1e7, 0), (1e9, -0.5), (2e9, -3), (3e9, -4), (3.6e9, -1.5),
               (5e9, -10), (1e11, -60)]
    assert rise(corners) == pytest.approx(2.5, abs=1e-9)


def test_rise_between_the_1db_and_3db_edges_counts():
    corners = [(1e6, 0), (1e7, 0), (1e9, -0.5), (1.5e9, -2), (2e9, -0.8), (3e9, -6),
               (1e11, -60)]
    assert rise(corners) == pytest.approx(1.2, abs=1e-9)


def test_rise_before_the_1db_edge_does_not_count():
    corners = [(1e6, 0), (1e7, 0), (3e8, -0.8), (5e8, 0.3), (1e9, -0.5), (2e9, -5),
               (1e11, -60)]
    assert rise(corners) == 0.0


def test_rise_is_taken_from_the_lowest_point_before_it():
    # two climbs, 0.6 dB and from -5 to -2 dB; the small bump at -3.5 dB is passed over
    corners = [(1e6, 0), (1e7, 0), (1e9, -2), (1.2e9, -1.4), (2e9, -4), (2.2e9, -3.5),
               (2.5e9, -5), (3e9, -2), (5e9, -12), (1e11, -60)]
    assert rise(corners) == pytest.approx(3.0, abs=1e-9)


def test_rise_of_a_resonance_past_the_3db_edge():
    # a pole pair at 1.6 GHz with a tank at 3.6 GHz on top, as the coils' self-resonance gives
    frequency = sweep(per_decade=2000)
    s = 2j * np.pi * frequency
    w = 2 * np.pi * 3.6e9
    tank = (s ** 2 + s * w / 2 + w ** 2) / (s ** 2 + s * w / 8 + w ** 2)
    zt = two_pole(frequency, 1800, 1.6e9, 1 / math.sqrt(2)) * tank
    db = 20 * np.log10(np.abs(zt / 1800))
    dip = np.argmin(np.where((frequency > 1.6e9) & (frequency < 3.6e9), db, np.inf))
    peak = np.argmax(np.where(frequency > frequency[dip], db, -np.inf))
    assert db[dip] < -3 < db[peak]
    result = measure.ac_figures(frequency, zt)
    assert result["rise_db"] == pytest.approx(db[peak] - db[dip], abs=1e-6)
    assert result["rise_db"] == pytest.approx(5.33, abs=0.01)
    assert result["bw_mhz"] < frequency[dip] / 1e6


def test_rise_fails_on_nan_past_the_edge():
    frequency, zt = shaped([(1e6, 0), (1e7, 0), (2e9, -4), (3e9, -2), (1e11, -60)])
    zt[np.searchsorted(frequency, 2.5e9)] = np.nan
    with pytest.raises(MeasureError, match="nan"):
        measure.ac_figures(frequency, zt)


def test_rise_fails_without_a_1db_fall():
    frequency = sweep()
    with pytest.raises(MeasureError):
        measure.ac_figures(frequency, np.full(len(frequency), 1800.0))
    band_db = np.array([66.0, 65.8, 65.5, 65.2])
    with pytest.raises(MeasureError, match="1 dB"):
        measure.rise_past_edge(band_db, 66.0)


# THD

def uneven_time(stop, step, seed=1):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, int(2 * stop / step)) * step
    time = np.concatenate(([0], np.cumsum(steps)))
    return time[time <= stop]


def sine_with_harmonics(time, f0, amplitude, harmonics_dbc, offset=0.3):
    signal = offset + amplitude * np.sin(2 * np.pi * f0 * time + 0.4)
    for order, level in harmonics_dbc.items():
        signal += amplitude * 10 ** (level / 20) * np.sin(2 * np.pi * order * f0 * time + order)
    return signal


def test_thd_known_harmonics():
    time = uneven_time(73e-9, 5e-12)
    signal = sine_with_harmonics(time, 100e6, 0.12, {2: -40, 3: -45})
    expected = 10 * math.log10(10 ** -4 + 10 ** -4.5)
    assert measure.thd_dbc(time, signal, 100e6) == pytest.approx(expected, abs=0.1)


def test_thd_catches_a_factor_of_two():
    time = uneven_time(60e-9, 5e-12)
    single = measure.thd_dbc(time, sine_with_harmonics(time, 100e6, 0.1, {3: -40}), 100e6)
    double = measure.thd_dbc(time, sine_with_harmonics(time, 100e6, 0.1, {3: -40 + 6.0206}), 100e6)
    assert single == pytest.approx(-40, abs=0.1)
    assert double - single == pytest.approx(6.02, abs=0.1)


def test_thd_counts_the_tenth_but_not_the_eleventh():
    time = uneven_time(45e-9, 2e-12)
    tenth = measure.thd_dbc(time, sine_with_harmonics(time, 100e6, 0.1, {10: -50}), 100e6)
    eleventh = measure.thd_dbc(time, sine_with_harmonics(time, 100e6, 0.1, {2: -80, 11: -50}), 100e6)
    assert tenth == pytest.approx(-50, abs=0.2)
    assert eleventh < -75


def test_thd_fails_on_a_short_record():
    time = uneven_time(35e-9, 5e-12)
    with pytest.raises(MeasureError, match="shorter"):
        measure.thd_dbc(time, sine_with_harmonics(time, 100e6, 0.1, {2: -40}), 100e6, periods=4)


def test_hd3_known_harmonic_and_factor_of_two():
    time = uneven_time(60e-9, 5e-12)
    third = measure.harmonic_dbc(time, sine_with_harmonics(time, 100e6, 0.1, {2: -30, 3: -46}), 100e6, 3)
    double = measure.harmonic_dbc(time, sine_with_harmonics(time, 100e6, 0.1, {2: -30, 3: -40}), 100e6, 3)
    assert third == pytest.approx(-46, abs=0.1)
    assert double == pytest.approx(-40, abs=0.1)


def test_fundamental_amplitude_beside_harmonics():
    time = uneven_time(60e-9, 5e-12)
    signal = sine_with_harmonics(time, 100e6, 0.12, {2: -30, 3: -40})
    assert measure.fundamental_amplitude(time, signal, 100e6) == pytest.approx(0.12, rel=1e-3)
    assert measure.fundamental_amplitude(time, 2 * signal, 100e6) == pytest.approx(0.24, rel=1e-3)


def test_hd3_fails_on_a_short_record():
    time = uneven_time(25e-9, 5e-12)
    with pytest.raises(MeasureError, match="shorter"):
        measure.harmonic_dbc(time, sine_with_harmonics(time, 100e6, 0.1, {3: -40}), 100e6, 3)


# PAM4 eye

def pam4_wave(levels, delay_ui, order=3, baud=1.25e9, start=1e-9, repeats=2, step=10e-12,
              edge=100e-12):
    unit = 1 / baud
    points = pam4.pwl_points(order, swing=2, baud=baud, start=start, repeats=repeats, edge=edge)
    corner_time = np.array([point[0] for point in points] + [start + 4 ** order * repeats * unit])
    corner_value = np.array([point[1] for point in points] + [points[-1][1]])
    time = np.arange(0, corner_time[-1] + delay_ui * unit + step / 2, step)
    nominal = np.interp(time - delay_ui * unit, corner_time, corner_value)
    # map the nominal levels -1, -1/3, 1/3, 1 onto the wanted ones
    return time, np.interp(nominal, [-1, -1 / 3, 1 / 3, 1], levels)


def test_eye_uniform_levels():
    time, signal = pam4_wave([-0.2, -0.2 / 3, 0.2 / 3, 0.2], 3.3)
    result = measure.eye_figures(time, signal, pam4.debruijn(3))
    assert result["eye_ratio"] == pytest.approx(1, abs=1e-6)
    assert result["rlm"] == pytest.approx(1, abs=1e-6)
    assert result["delay_ui"] == 3


def test_eye_compressed_levels():
    time, signal = pam4_wave([-1, -0.3, 0.3, 1], 1.7)
    result = measure.eye_figures(time, signal, pam4.debruijn(3))
    assert result["eye_ratio"] == pytest.approx(0.9, abs=1e-6)
    assert result["rlm"] == pytest.approx(0.9, abs=1e-6)
    assert result["delay_ui"] == 1


@pytest.mark.parametrize("levels", [[-1, -0.5, 0.2, 1], [-1, -0.2, 0.5, 1]])
def test_eye_picks_the_smallest_opening(levels):
    time, signal = pam4_wave(levels, 0.6)
    result = measure.eye_figures(time, signal, pam4.debruijn(3))
    assert result["eye_ratio"] == pytest.approx(0.75, abs=1e-6)
    assert result["rlm"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("means, expected", [
    ((-1, -0.4, 0.2, 1), 0.6), ((-1, -0.2, 0.4, 1), 0.6),
    ((-1, -0.4, 0.4, 1), 0.8), ((-1, -0.2, 0.2, 1), 0.6),
    ((0, 0.5, 1.0, 1.5), 1.0),
])
def test_rlm_both_orders(means, expected):
    assert measure.rlm(means) == pytest.approx(expected, abs=1e-12)


def test_eye_uses_the_last_repetition():
    time, signal = pam4_wave([-1, -1 / 3, 1 / 3, 1], 2.5)
    unit = 1 / 1.25e9
    first = time < 1e-9 + 64 * unit
    signal[first] = signal[first] * 0.3
    result = measure.eye_figures(time, signal, pam4.debruijn(3))
    assert result["rlm"] == pytest.approx(1, abs=1e-6)


def test_eye_fails_when_inverted():
    time, signal = pam4_wave([1, 1 / 3, -1 / 3, -1], 2.0)
    with pytest.raises(MeasureError):
        measure.eye_figures(time, signal, pam4.debruijn(3))


def test_eye_fails_on_a_short_record():
    time, signal = pam4_wave([-1, -1 / 3, 1 / 3, 1], 0.5)
    keep = time < 60e-9
    with pytest.raises(MeasureError, match="record ends"):
        measure.eye_figures(time[keep], signal[keep], pam4.debruijn(3))


def straight_wave(levels, delay_ui, edge_ui, symbols, baud=1.25e9, start=1e-9, step=10e-12):
    """Straight edges between the given levels, the pattern sent twice."""
    unit = 1 / baud
    corner_time, corner_value = [0.0], [levels[symbols[-1]]]
    for index, symbol in enumerate(symbols * 2):
        corner_time += [start + index * unit, start + (index + edge_ui) * unit]
        corner_value += [corner_value[-1], levels[symbol]]
    time = np.arange(0, start + (2 * len(symbols) + delay_ui + 1) * unit, step)
    return time, np.interp(time - delay_ui * unit, corner_time, corner_value)


def expected_widths(levels, edge_ui):
    # an eye of gap g in a swing S stays open 1 - e (S - g) / (S + g) UI
    swing = levels[3] - levels[0]
    gaps = np.diff(levels)
    return list(1 - edge_ui * (swing - gaps) / (swing + gaps))


@pytest.mark.parametrize("levels", [[-1, -0.5, 0.2, 1], [-1, -0.2, 0.5, 1]])
def test_eye_heights_and_widths_of_straight_edges(levels):
    time, signal = straight_wave(levels, 0.6, 0.5, pam4.debruijn(3))
    result = measure.eye_figures(time, signal, pam4.debruijn(3), widths=True)
    assert result["heights"] == pytest.approx(list(np.diff(levels)), abs=1e-9)
    assert result["widths_ui"] == pytest.approx(expected_widths(levels, 0.5), abs=1e-6)
    assert min(result["widths_ui"]) == pytest.approx(0.7, abs=1e-6)


def test_eye_widths_shrink_with_slower_edges():
    levels = [-1, -1 / 3, 1 / 3, 1]
    fast = measure.eye_figures(*pam4_wave(levels, 1.2, edge=100e-12), pam4.debruijn(3), widths=True)
    slow = measure.eye_figures(*pam4_wave(levels, 1.2, edge=600e-12), pam4.debruijn(3), widths=True)
    assert fast["widths_ui"] == pytest.approx([1 - 0.125 / 2] * 3, abs=1e-6)
    assert slow["widths_ui"] == pytest.approx([1 - 0.75 / 2] * 3, abs=1e-6)


def test_eye_widths_from_a_scan_in_either_order():
    offsets = np.linspace(0, 2, 21)
    rising = np.clip(1 - np.abs(offsets - 1) / 0.45, -1, None)
    openings = np.column_stack([rising, 0.5 * rising, np.full(21, -0.1)])
    assert measure.eye_widths(offsets, openings) == pytest.approx([0.9, 0.9, 0.0])
    assert measure.eye_widths(offsets, openings[:, ::-1]) == pytest.approx([0.0, 0.9, 0.9])


def test_eye_widths_fail_on_an_eye_open_at_the_end_of_the_scan():
    offsets = np.linspace(0, 1, 11)
    openings = np.column_stack([np.full(11, 0.2), np.full(11, -0.1), np.full(11, -0.1)])
    with pytest.raises(MeasureError, match="still open"):
        measure.eye_widths(offsets, openings)


@pytest.mark.parametrize("offsets, openings", [
    (np.linspace(0, 1, 11), np.zeros((11, 2))),
    (np.linspace(1, 0, 11), np.zeros((11, 3))),
    (np.linspace(0, 1, 11), np.full((11, 3), np.nan)),
])
def test_eye_widths_fail_on_a_garbled_scan(offsets, openings):
    with pytest.raises(MeasureError):
        measure.eye_widths(offsets, openings)


def test_eye_fails_on_a_garbled_pattern():
    time, signal = pam4_wave([-1, -1 / 3, 1 / 3, 1], 0.5)
    with pytest.raises(MeasureError, match="four symbols"):
        measure.eye_figures(time, signal, pam4.debruijn(3) + [4])
    signal[len(signal) // 2] = np.nan
    with pytest.raises(MeasureError, match="nan"):
        measure.eye_figures(time, signal, pam4.debruijn(3), widths=True)


def test_eye_of_a_pattern_sent_once_after_its_tail():
    symbols = pam4.prbs13q()[:1000]
    lead, baud, start = 16, 1.25e9, 1e-9
    points = pam4.symbol_points(symbols[-lead:] + symbols, swing=2, baud=baud, start=start,
                                edge=200e-12)
    unit = 1 / baud
    corner_time = [point[0] for point in points] + [start + (lead + len(symbols) + 4) * unit]
    corner_value = [point[1] for point in points] + [points[-1][1]]
    time = np.arange(0, corner_time[-1] + 2 * unit, 10e-12)
    signal = np.interp(time - 1.4 * unit, corner_time, corner_value)
    result = measure.eye_figures(time, signal, symbols, start=start + lead * unit, repeats=1,
                                 widths=True)
    assert result["heights"] == pytest.approx([2 / 3] * 3, abs=1e-9)
    assert result["rlm"] == pytest.approx(1, abs=1e-9)
    assert result["widths_ui"] == pytest.approx([1 - 0.25 / 2] * 3, abs=1e-6)


# Loop gain

def test_single_pole_margin():
    frequency = np.logspace(0, 9, 901)
    loop = 1000 / (1 + 1j * frequency / 1e3)
    assert measure.phase_margin(frequency, loop) == pytest.approx(90.06, abs=0.05)


def test_two_pole_margin():
    frequency = np.logspace(2, 10, 801)
    loop = 100 / ((1 + 1j * frequency / 1e6) * (1 + 1j * frequency / 200e6))
    crossing = analytic_crossing(100, 1e6, 200e6)
    expected = 180 - math.degrees(math.atan(crossing / 1e6) + math.atan(crossing / 200e6))
    assert measure.phase_margin(frequency, loop) == pytest.approx(expected, abs=0.2)


def test_negative_margin_is_not_wrapped():
    frequency = np.logspace(2, 10, 801)
    loop = 1000 / (1 + 1j * frequency / 1e6) ** 3
    assert measure.phase_margin(frequency, loop) < 0


FIRST = 20 / (20 + 20 * math.log10(2))
SECOND = 20 * math.log10(2) / (20 * math.log10(2) + 20)


@pytest.mark.parametrize("phases, expected", [
    ([-90, -100, -150, -170, -180], 180 - 150 - 20 * SECOND),
    ([-90, -150, -100, -95, -95], 180 - 90 - 60 * FIRST),
])
def test_margin_picks_the_worst_crossing(phases, expected):
    frequency = np.array([1e3, 1e4, 1e5, 1e6, 1e7])
    magnitude = np.array([10, 0.5, 2, 0.1, 0.05])
    loop = magnitude * np.exp(1j * np.radians(phases))
    margins = measure.phase_margins(frequency, loop)
    assert len(margins) == 2
    assert measure.phase_margin(frequency, loop) == pytest.approx(min(margins))
    assert min(margins) == pytest.approx(expected, abs=1e-9)


def test_margin_fails_without_crossing():
    frequency = np.logspace(2, 6, 401)
    with pytest.raises(MeasureError, match="unity"):
        measure.phase_margin(frequency, 100 / (1 + 1j * frequency / 1e6))
    with pytest.raises(MeasureError, match="unity"):
        measure.phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e3))


def analytic_crossing(gain, first, second):
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if gain ** 2 > (1 + (middle / first) ** 2) * (1 + (middle / second) ** 2):
            low = middle
        else:
            high = middle
    return low


def loop_deck(*substitutions, probe="tian", second_pole=None):
    text = (CASES / "loop_tian.cir").read_text()
    for old, new in substitutions:
        assert old in text
        text = text.replace(old, new)
    if second_pole is not None:
        text = text.replace("f2=200e6", f"f2={second_pole:g}")
    return text.replace("tian", probe)


def analytic_margin(second_pole=200e6):
    crossing = analytic_crossing(100, 1e6, second_pole)
    return 180 - math.degrees(math.atan(crossing / 1e6) + math.atan(crossing / second_pole))


def test_tian_probe_matches_the_analytic_loop(ngspice):
    from pamtia import rawfile
    folder = ngspice("loop_tian.cir")
    driven_v = rawfile.load(folder / "tian_v.raw")
    driven_i = rawfile.load(folder / "tian_i.raw")
    frequency = driven_v["frequency"]
    loop = measure.tian_loop_gain(driven_v["i(vtian)"], driven_v["v(tianx)"],
                                  driven_i["i(vtian)"], driven_i["v(tianx)"])
    expected = 100 / ((1 + 1j * frequency / 1e6) * (1 + 1j * frequency / 200e6))
    np.testing.assert_allclose(np.abs(loop), np.abs(expected), rtol=1e-6)
    np.testing.assert_allclose(np.angle(loop), np.angle(expected), atol=1e-6)

    result = figures(cli("loop", env_dir=folder))
    assert result[0][0] == "pm_deg"
    assert result[0][1] == pytest.approx(analytic_margin(), abs=1)


def test_probe_on_the_other_side_gives_the_same_margin(ngspice):
    deck = loop_deck(("Rin tianx 0", "Rin a 0"), ("E1 n1 0 tianx 0", "E1 n1 0 a 0"),
                     ("Rout n5 a", "Rout n5 tianx"))
    result = figures(cli("loop", "--dir", str(ngspice(deck))))
    assert result == [("pm_deg", pytest.approx(analytic_margin(), abs=1))]


@pytest.mark.parametrize("wrong", [
    ("itian 0 tianx", "itian tianx 0"),
    ("vtian tianx a", "vtian a tianx"),
])
def test_wrongly_wired_probe_is_not_silent(ngspice, wrong):
    result = cli("loop", "--dir", str(ngspice(loop_deck(wrong))))
    if result.returncode == 0:
        assert abs(figures(result)[0][1] - analytic_margin()) > 10
    else:
        assert result.stdout == ""


def test_margins_print_per_probe_in_order(ngspice, tmp_path):
    slow, fast = 50e6, 1e9
    for probe, pole in (("fb", slow), ("fbr", fast)):
        ngspice(loop_deck(probe=probe, second_pole=pole), name=f"{probe}.cir")
    for order in (["fb", "fbr"], ["fbr", "fb"]):
        result = figures(cli("loop", "--probes", *order, env_dir=tmp_path))
        expected = [analytic_margin(slow if probe == "fb" else fast) for probe in order]
        assert [name for name, _ in result] == ["pm_deg", "pm_deg"]
        assert [value for _, value in result] == [pytest.approx(value, abs=1) for value in expected]


# Coil

def test_quality_factor_of_a_series_rl():
    frequency = np.array([0.9e9, 1.1e9])
    y11 = 1 / (2.3 + 2j * np.pi * frequency * 3e-9)
    np.testing.assert_allclose(measure.quality_factor(y11), 2 * np.pi * frequency * 3e-9 / 2.3)
    assert measure.quality_factor(1 / (1 + 1 / (2j * np.pi * 1e9 * 1e-12))) < 0


def test_coil_q_from_ngspice(ngspice):
    folder = ngspice("coil_rl.cir")
    result = figures(cli("coil", env_dir=folder))
    assert result == [("q_1ghz", pytest.approx(2 * math.pi * 1e9 * 3e-9 / 2.3, rel=0.002))]


def test_coil_q_of_each_coil_in_its_order(ngspice):
    folder = ngspice("coil_two.cir")
    first = 2 * math.pi * 1e9 * 3e-9 / 2.3
    second = 2 * math.pi * 1e9 * 1e-9 / 0.5
    result = figures(cli("coil", "--sources", "vcoil", "vtia", env_dir=folder))
    assert result == [("q_1ghz", pytest.approx(first, rel=0.002)),
                      ("q_1ghz", pytest.approx(second, rel=0.002))]
    result = figures(cli("coil", "--sources", "vtia", "vcoil", env_dir=folder))
    assert result == [("q_1ghz", pytest.approx(second, rel=0.002)),
                      ("q_1ghz", pytest.approx(first, rel=0.002))]


def test_coil_q_fails_on_a_missing_coil(ngspice):
    folder = ngspice("coil_rl.cir")
    result = cli("coil", "--sources", "vcoil", "vtia", env_dir=folder)
    assert result.returncode != 0
    assert "i(vtia)" in result.stderr and result.stdout == ""


def test_coil_q_fails_outside_sweep():
    frequency = np.logspace(7, 8.9, 20)
    with pytest.raises(MeasureError, match="outside"):
        measure.coil_q(frequency, 1 / (2.3 + 2j * np.pi * frequency * 3e-9))


# Command line on written raw files

def test_cli_ac(tmp_path):
    frequency = sweep()
    zt = two_pole(frequency, 1800, 1e9, 1 / math.sqrt(2))
    write_ascii_raw(tmp_path / "ac.raw", "AC Analysis",
                    {"frequency": frequency.astype(complex), "v(outp)": zt / 2 + 0.9,
                     "v(outn)": -zt / 2 + 0.9})
    result = dict(figures(cli("ac", env_dir=tmp_path)))
    assert result["zt_dbohm"] == pytest.approx(65.1, abs=0.05)
    assert result["bw_mhz"] == pytest.approx(1000, rel=0.005)
    assert result["rise_db"] == 0.0
    assert list(result) == ["zt_dbohm", "bw_mhz", "peaking_db", "rise_db"]


def test_cli_ac_prints_the_rise(tmp_path):
    frequency, zt = shaped([(1e6, 0), (1e7, 0), (1e9, -0.5), (2e9, -3), (3e9, -4),
                            (3.6e9, -1.5), (5e9, -10), (1e11, -60)], stop=2e10)
    write_ascii_raw(tmp_path / "ac.raw", "AC Analysis",
                    {"frequency": frequency.astype(complex), "v(outp)": 0.9 - zt / 2 + 0j,
                     "v(outn)": 0.9 + zt / 2 + 0j})
    result = dict(figures(cli("ac", env_dir=tmp_path)))
    assert result["rise_db"] == pytest.approx(2.5, abs=1e-4)
    assert result["peaking_db"] == pytest.approx(0, abs=1e-4)
    assert result["bw_mhz"] == pytest.approx(2000, rel=1e-4)


def test_cli_thd(tmp_path):
    time = uneven_time(73e-9, 5e-12)
    signal = sine_with_harmonics(time, 100e6, 0.12, {2: -40, 3: -45})
    write_ascii_raw(tmp_path / "thd.raw", "Transient Analysis",
                    {"time": time, "v(outp)": 0.9 + signal / 2, "v(outn)": 0.9 - signal / 2})
    result = figures(cli("thd", "--f0", "100e6", "--dir", str(tmp_path)))
    assert result == [("thd_dbc", pytest.approx(-38.8, abs=0.1))]


def test_cli_harmonics_of_each_file_in_order(tmp_path):
    time = uneven_time(60e-9, 5e-12)
    for name, levels in (("small.raw", {2: -60, 3: -70}), ("large.raw", {2: -44, 3: -48})):
        signal = sine_with_harmonics(time, 100e6, 0.1, levels)
        write_ascii_raw(tmp_path / name, "Transient Analysis",
                        {"time": time, "v(outp)": 1.2 + signal / 2, "v(outn)": 1.2 - signal / 2})
    files = ["--files", "small.raw", "large.raw", "--dir", str(tmp_path)]
    assert figures(cli("hd2", *files)) == [("hd2_dbc", pytest.approx(-60, abs=0.1)),
                                          ("hd2_dbc", pytest.approx(-44, abs=0.1))]
    assert figures(cli("hd3", *files)) == [("hd3_dbc", pytest.approx(-70, abs=0.1)),
                                          ("hd3_dbc", pytest.approx(-48, abs=0.1))]


def test_cli_eye(tmp_path):
    time, signal = pam4_wave([-1, -0.5, 0.2, 1], 2.4, step=20e-12)
    write_ascii_raw(tmp_path / "eye.raw", "Transient Analysis",
                    {"time": time, "v(outp)": 1.3 + signal / 20, "v(outn)": 1.3 - signal / 20})
    result = figures(cli("eye", "--order", "3", "--dir", str(tmp_path)))
    assert result == [("eye_ratio", pytest.approx(0.75, abs=1e-4)),
                      ("rlm", pytest.approx(0.5, abs=1e-4))]


@pytest.mark.parametrize("kind", ["ac", "thd", "hd2", "hd3", "eye", "loop", "coil"])
def test_cli_missing_file(tmp_path, kind):
    result = cli(kind, env_dir=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


def test_cli_garbled_file(tmp_path):
    (tmp_path / "ac.raw").write_text("Title: x\nPlotname: AC Analysis\nFlags: complex\n"
                                     "No. Variables: 3\nNo. Points: 5\nVariables:\nBinary:\n")
    result = cli("ac", env_dir=tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_cli_wrong_vector(tmp_path):
    frequency = sweep()
    write_ascii_raw(tmp_path / "ac.raw", "AC Analysis",
                    {"frequency": frequency.astype(complex), "v(out)": frequency * 0j + 1})
    result = cli("ac", env_dir=tmp_path)
    assert result.returncode != 0 and "v(outp)" in result.stderr


def test_cli_needs_a_folder():
    result = cli("ac")
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


# Overload

def burst_record(recover_at, end=30e-6, offset_before=0.002):
    """A burst lit from 1 us to 11 us: the output leaves its offset while lit and
    returns within 10 mV at recover_at (never, if None)."""
    time = np.linspace(0, end, 30001)
    light = np.interp(time, [0, 1e-6, 1.0002e-6, 11e-6, 11.0002e-6, end], [0, 0, 1, 1, 0, 0])
    pd = 0.7 + 0.5 * light
    offset = np.full_like(time, offset_before)
    offset[(time > 1.1e-6) & (time < 11e-6)] = -0.5
    if recover_at is None:
        offset[time >= 11e-6] = -0.05
    else:
        offset[(time >= 11e-6) & (time < recover_at)] = -0.05
    return time, offset, pd, light


def test_overload_recovery_and_peak():
    figures = measure.overload_figures(*burst_record(15e-6))
    assert figures["pd_peak_v"] == pytest.approx(1.2)
    # the light's end and the last sample outside the band, each within a
    # sample of 1 ns
    assert figures["t_off"] == pytest.approx(11.0001e-6, abs=1e-9)
    assert figures["recover_us"] == pytest.approx(15 - 11.0001, abs=2e-3)


def test_overload_that_never_leaves_the_band_after_the_light_reads_zero():
    time, offset, pd, light = burst_record(11e-6)
    assert measure.overload_figures(time, offset, pd, light)["recover_us"] == 0


def test_overload_that_ends_outside_the_band_reads_the_whole_dark():
    figures = measure.overload_figures(*burst_record(None))
    assert figures["recover_us"] == pytest.approx(30 - 11.0001, abs=1e-3)


def test_overload_needs_a_burst_in_the_record():
    time, offset, pd, light = burst_record(15e-6)
    with pytest.raises(MeasureError):
        measure.overload_figures(time, offset, pd, np.zeros_like(light))
