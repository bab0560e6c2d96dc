"""Figures from the benches' raw files.

Every figure either comes out of the data or raises MeasureError. The command
line prints one `name = value` line per figure and exits non-zero otherwise.

Loop probe. A loop is broken at one wire and Tian's probe is placed there
(Tian, Kraus et al., "Striving for small-signal stability", IEEE Circuits and
Devices Magazine, 2001). For a probe called P the deck contains

    vP Px a dc 0 ac {vac}
    iP 0 Px dc 0 ac {iac}

so the series source vP has its + terminal at node Px, and the shunt source iP
pushes current out of ground into Px. Node a is the other end of the broken
wire. Which side of the loop Px sits on does not matter, because Tian's loop
gain reads the same from either direction. The P_v run has vac=1, iac=0 and the
P_i run has vac=0, iac=1, and each saves v(Px) and i(vP). With A = i(vP) and
B = v(Px) of the P_v run and C = i(vP) and D = v(Px) of the P_i run,

    T = -1 / (1 - 1 / (2 (A D - B C) + B + C))

which is Tian's loop gain with our signs, positive at low frequency for a
negative-feedback loop. A single-pole loop crosses unity near -90 degrees and
pm_deg = 180 + phase(T) at the crossing gives 90 degrees for it. See
tests/cases/loop_tian.cir for a working deck.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from pamtia import pam4, rawfile


class MeasureError(ValueError):
    pass


def _finite(name, *arrays):
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{name}: input holds nan or inf")


def _db(value):
    return 20 * np.log10(np.abs(value))


def _interp_log(frequency, values, target):
    """Values at target frequency, linear in log frequency."""
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(
            f"{target:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    return np.interp(np.log10(target), np.log10(frequency), values)


def _check_sweep(frequency):
    if len(frequency) < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency sweep must be positive and rising")


# AC: transimpedance, bandwidth, peaking, rise

def transimpedance(voutp, voutn):
    return voutp - voutn


def ac_figures(frequency, zt, reference=10e6):
    frequency = np.asarray(frequency, float)
    _check_sweep(frequency)
    _finite("ac", frequency, zt)
    gain_db = _db(zt)
    reference_db = _interp_log(frequency, gain_db, reference)

    above = frequency > reference
    band_frequency = np.concatenate(([reference], frequency[above]))
    band_db = np.concatenate(([reference_db], gain_db[above]))

    below = np.nonzero(band_db < reference_db - 3)[0]
    if len(below) == 0:
        raise MeasureError("response never falls 3 dB below its 10 MHz value")
    last = below[0]
    low, high = np.log10(band_frequency[last - 1]), np.log10(band_frequency[last])
    fraction = (reference_db - 3 - band_db[last - 1]) / (band_db[last] - band_db[last - 1])
    bandwidth = 10 ** (low + fraction * (high - low))

    return {
        "zt_dbohm": float(reference_db),
        "bw_mhz": float(bandwidth / 1e6),
        "peaking_db": float(np.max(band_db) - reference_db),
        "rise_db": rise_past_edge(band_db, reference_db),
    }


def rise_past_edge(band_db, reference_db, edge=1.0):
    """Largest climb of the response, from any point past its first fall by edge dB to any
    higher frequency; 0 when it only falls."""
    fallen = np.nonzero(band_db < reference_db - edge)[0]
    if len(fallen) == 0:
        raise MeasureError(f"response never falls {edge:g} dB below its 10 MHz value")
    tail = band_db[fallen[0]:]
    return float(np.max(tail - np.minimum.accumulate(tail)))


# THD of a sine

def harmonic_powers(time, signal, f0, periods=4, samples_per_period=512):
    """Power of each harmonic of f0 (index 1 is the fundamental) over the last whole periods."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    _finite("harmonics", time, signal)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must be rising")
    length = periods / f0
    begin = time[-1] - length
    if begin < time[0]:
        raise MeasureError(
            f"record of {time[-1] - time[0]:g} s is shorter than {periods} periods")

    # the simulator's steps are uneven, so resample on a uniform grid first
    count = periods * samples_per_period
    uniform = begin + np.arange(count) * (length / count)
    spectrum = np.fft.rfft(np.interp(uniform, time, signal))
    power = np.abs(spectrum[::periods]) ** 2
    if power[1] <= 0:
        raise MeasureError("no fundamental in the record")
    return power


def thd_dbc(time, signal, f0, periods=4, harmonics=10, samples_per_period=512):
    if samples_per_period <= 2 * harmonics:
        raise MeasureError("too few samples per period for the harmonics asked")
    power = harmonic_powers(time, signal, f0, periods, samples_per_period)
    distortion = power[2:harmonics + 1].sum()
    if distortion <= 0:
        raise MeasureError("harmonic power is zero, record is not a simulated sine")
    return float(10 * np.log10(distortion / power[1]))


def harmonic_dbc(time, signal, f0, order, periods=4, samples_per_period=512):
    """One harmonic against the fundamental, in dBc."""
    if order < 2 or 2 * order >= samples_per_period:
        raise MeasureError(f"harmonic {order} can't be taken at {samples_per_period} samples a period")
    power = harmonic_powers(time, signal, f0, periods, samples_per_period)
    if power[order] <= 0:
        raise MeasureError(f"no harmonic {order} in the record")
    return float(10 * np.log10(power[order] / power[1]))


# PAM4 eye

def sample_levels(time, signal, symbols, baud, start, repeats, delay, phase):
    """Samples of the last repetition grouped by the symbol sent delay UI earlier.

    The pattern is taken as cyclic, so a pattern sent once must follow a lead-in
    of its own last symbols for the first samples to see their true history.
    """
    unit = 1 / baud
    length = len(symbols)
    slots = np.arange(length)
    times = start + ((repeats - 1) * length + slots + phase) * unit
    if times[0] < time[0] or times[-1] > time[-1]:
        raise MeasureError(
            f"record ends at {time[-1]:g} s, the pattern needs {times[-1]:g} s")
    values = np.interp(times, time, signal)
    sent = np.asarray(symbols)[(slots - delay) % length]
    return [values[sent == level] for level in range(4)]


def eye_openings(levels):
    return [float(np.min(levels[k + 1]) - np.max(levels[k])) for k in range(3)]


def rlm(means):
    """Ratio level mismatch of IEEE 802.3bs clause 120D.3.1.2, from the four mean levels."""
    v0, v1, v2, v3 = means
    middle = (v0 + v3) / 2
    es1 = (v1 - middle) / (v0 - middle)
    es2 = (v2 - middle) / (v3 - middle)
    return float(min(3 * es1, 3 * es2, 2 - 3 * es1, 2 - 3 * es2))


def _eye_inputs(time, signal, symbols):
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    _finite("eye", time, signal)
    if len(time) != len(signal):
        raise MeasureError("eye: time and signal differ in length")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must be rising")
    if set(symbols) != {0, 1, 2, 3}:
        raise MeasureError("pattern must hold all four symbols and nothing else")
    return time, signal


def eye_scan(time, signal, symbols, offsets, baud=1.25e9, start=1e-9, repeats=2):
    """Openings of the three eyes (rows) at each sampling offset in UI after a symbol's start."""
    time, signal = _eye_inputs(time, signal, symbols)
    openings = []
    for offset in offsets:
        delay = math.floor(offset)
        levels = sample_levels(time, signal, symbols, baud, start, repeats, delay,
                               offset - delay)
        openings.append(eye_openings(levels))
    return np.array(openings)


def eye_widths(offsets, openings):
    """Width in UI of each eye: the span of offsets around its widest opening where it stays open.

    The edges are interpolated between scan points. An eye open nowhere has width 0,
    and one still open at either end of the scan raises, because its width is unknown.
    """
    offsets = np.asarray(offsets, float)
    openings = np.asarray(openings, float)
    if openings.ndim != 2 or openings.shape != (len(offsets), 3):
        raise MeasureError("eye widths need three openings at every offset")
    _finite("eye widths", offsets, openings)
    if len(offsets) < 3 or np.any(np.diff(offsets) <= 0):
        raise MeasureError("eye scan offsets must be rising")

    widths = []
    for eye in openings.T:
        peak = int(np.argmax(eye))
        if eye[peak] <= 0:
            widths.append(0.0)
            continue
        low, high = peak, peak
        while low > 0 and eye[low - 1] > 0:
            low -= 1
        while high < len(eye) - 1 and eye[high + 1] > 0:
            high += 1
        if low == 0 or high == len(eye) - 1:
            raise MeasureError("an eye is still open at the end of the scan")
        left = offsets[low - 1] + (offsets[low] - offsets[low - 1]) * (
            -eye[low - 1] / (eye[low] - eye[low - 1]))
        right = offsets[high] + (offsets[high + 1] - offsets[high]) * (
            eye[high] / (eye[high] - eye[high + 1]))
        widths.append(float(right - left))
    return widths


def eye_figures(time, signal, symbols, baud=1.25e9, start=1e-9, repeats=2,
                max_delay=8, phases=64, widths=False):
    """Eye figures at the sampling offset where the smallest eye opens widest.

    heights are the three openings there, low eye first, in the signal's unit. With
    widths, each eye is scanned over one UI either side at four times the search's
    resolution.
    """
    time, signal = _eye_inputs(time, signal, symbols)

    best = None
    for delay in range(max_delay + 1):
        for step in range(phases):
            levels = sample_levels(time, signal, symbols, baud, start, repeats,
                                   delay, step / phases)
            openings = eye_openings(levels)
            if best is None or min(openings) > best[0]:
                best = (min(openings), openings, levels, delay, step / phases)

    opening, openings, levels, delay, phase = best
    means = [float(np.mean(level)) for level in levels]
    swing = means[3] - means[0]
    if swing <= 0:
        raise MeasureError("outer levels are flat or inverted")
    figures = {
        "eye_ratio": opening / (swing / 3),
        "rlm": rlm(means),
        "delay_ui": delay,
        "phase_ui": phase,
        "heights": openings,
        "means": means,
    }
    if widths:
        centre = delay + phase
        offsets = centre + np.arange(-4 * phases, 4 * phases + 1) / (4 * phases)
        figures["widths_ui"] = eye_widths(
            offsets, eye_scan(time, signal, symbols, offsets, baud, start, repeats))
    return figures


# Settling after a step

def step_settling(time, signal, step_at, band, margin):
    """Time from the step until the signal stays within band of its level before it.

    A record still outside the band within margin of its end has not settled:
    settled is then 0 and settle_us the record's length after the step.
    """
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    if len(time) != len(signal) or np.any(np.diff(time) <= 0) or not np.all(np.isfinite(signal)):
        raise MeasureError("step: time must rise, and the signal must be finite and as long")
    before = np.nonzero(time < step_at)[0]
    if len(before) == 0:
        raise MeasureError("step: the record starts after the step")
    error = signal - signal[before[-1]]
    outside = np.nonzero(np.abs(error) > band)[0]
    if len(outside) == 0:
        raise MeasureError("step: the output never left its level, no step was seen")
    settled = time[outside[-1]] <= time[-1] - margin
    end = time[outside[-1]] if settled else time[-1]
    return {"settle_us": (end - step_at) * 1e6,
            "excursion_mv": float(error[np.argmax(np.abs(error))]) * 1e3,
            "offset_end_mv": float(error[-1]) * 1e3, "settled": int(settled)}


# Overload: a burst of light from the dark, then dark again

def crossing(time, signal, level, rising):
    """Time of the first crossing of level, rising or falling, interpolated."""
    above = np.asarray(signal, float) > level
    edges = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    if len(edges) == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    k = edges[0]
    return float(np.interp(level, [signal[k], signal[k + 1]] if rising
                           else [signal[k + 1], signal[k]],
                           [time[k], time[k + 1]] if rising else [time[k + 1], time[k]]))


def overload_figures(time, offset, pd, light, band=10e-3, before=100e-9):
    """pd's peak while lit, and the recovery after the light.

    The light marker is 1 while lit. The recovery runs from the light's end
    until the output's offset stays within band of its level before the
    burst (taken before the light comes on): 0 if it never leaves the band,
    and the whole record after the light if it ends outside.
    """
    time, offset, pd, light = (np.asarray(x, float) for x in (time, offset, pd, light))
    if len({len(time), len(offset), len(pd), len(light)}) != 1 or np.any(np.diff(time) <= 0) \
            or not np.all(np.isfinite(offset)) or not np.all(np.isfinite(pd)):
        raise MeasureError("overload: time must rise, and the signals must be finite and as long")
    t_on = crossing(time, light, 0.5, rising=True)
    t_off = crossing(time, light, 0.5, rising=False)
    if t_on - before < time[0]:
        raise MeasureError("overload: the record starts too close to the burst")
    error = np.abs(offset - np.interp(t_on - before, time, offset))
    lit = (time >= t_on) & (time <= t_off + 1e-9)
    outside = (error > band) & (time > t_off)
    if error[-1] > band:
        recover = time[-1] - t_off
    elif np.any(outside):
        recover = float(np.max(time[outside])) - t_off
    else:
        recover = 0.0
    return {"pd_peak_v": float(np.max(pd[lit])), "recover_us": recover * 1e6, "t_off": t_off}


# One harmonic's amplitude

def fundamental_amplitude(time, signal, f0, periods=4, samples_per_period=512):
    """Peak amplitude of the fundamental over the last whole periods."""
    power = harmonic_powers(time, signal, f0, periods, samples_per_period)
    return float(2 * np.sqrt(power[1]) / (periods * samples_per_period))


# Loop gain from Tian's probe

def tian_loop_gain(a, b, c, d):
    return -1 / (1 - 1 / (2 * (a * d - b * c) + b + c))


def phase_margins(frequency, loop_gain):
    """Phase margin at every downward unity-gain crossing, in sweep order."""
    frequency = np.asarray(frequency, float)
    _check_sweep(frequency)
    _finite("loop", frequency, loop_gain)
    gain_db = _db(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * np.round(phase[0] / 360)

    margins = []
    for k in np.nonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))[0]:
        fraction = gain_db[k] / (gain_db[k] - gain_db[k + 1])
        margins.append(float(180 + phase[k] + fraction * (phase[k + 1] - phase[k])))
    return margins


def phase_margin(frequency, loop_gain):
    margins = phase_margins(frequency, loop_gain)
    if not margins:
        raise MeasureError("loop gain never crosses unity in the sweep")
    return min(margins)


# Coil quality factor

def quality_factor(y11):
    return -np.imag(y11) / np.real(y11)


def coil_q(frequency, y11, target=1e9):
    frequency = np.asarray(frequency, float)
    _check_sweep(frequency)
    _finite("coil", frequency, y11)
    return float(_interp_log(frequency, quality_factor(y11), target))


# Command line

def _read(folder, name):
    return rawfile.load(Path(folder) / name)


def _differential(plot):
    return plot["v(outp)"] - plot["v(outn)"]


def run_ac(folder, args):
    plot = _read(folder, "ac.raw")
    figures = ac_figures(plot["frequency"], transimpedance(plot["v(outp)"], plot["v(outn)"]))
    return [(name, figures[name]) for name in ("zt_dbohm", "bw_mhz", "peaking_db", "rise_db")]


def run_thd(folder, args):
    plot = _read(folder, "thd.raw")
    return [("thd_dbc", thd_dbc(plot["time"], _differential(plot), args.f0, args.periods))]


def run_eye(folder, args):
    plot = _read(folder, "eye.raw")
    figures = eye_figures(plot["time"], _differential(plot), pam4.debruijn(args.order),
                          args.baud, args.start, args.repeats)
    return [("eye_ratio", figures["eye_ratio"]), ("rlm", figures["rlm"])]


def run_loop(folder, args):
    figures = []
    for probe in args.probes:
        driven_v = _read(folder, f"{probe}_v.raw")
        driven_i = _read(folder, f"{probe}_i.raw")
        node, source = f"v({probe}x)", f"i(v{probe})"
        frequency = driven_v["frequency"]
        if len(frequency) != len(driven_i["frequency"]) or np.any(
                frequency != driven_i["frequency"]):
            raise MeasureError(f"probe {probe}: the two runs have different sweeps")
        loop_gain = tian_loop_gain(driven_v[source], driven_v[node],
                                   driven_i[source], driven_i[node])
        figures.append(("pm_deg", phase_margin(frequency, loop_gain)))
    return figures


def _harmonic_of_each_file(order):
    def run(folder, args):
        figures = []
        for name in args.files:
            plot = _read(folder, name)
            figures.append((f"hd{order}_dbc", harmonic_dbc(plot["time"], _differential(plot),
                                                           args.f0, order, args.periods)))
        return figures
    return run


run_hd2 = _harmonic_of_each_file(2)
run_hd3 = _harmonic_of_each_file(3)


def run_overload(folder, args):
    """The overload bench's figures, and the sink's current 10 ns before the
    light ends, while pd still holds its lit level (its drain falls with the
    light, and the sink's current with it)."""
    plot = _read(folder, "overload.raw")
    time = np.real(plot["time"])
    figures = overload_figures(time, np.real(_differential(plot)), np.real(plot["v(pd)"]),
                               np.real(plot["v(light)"]))
    # the ammeter's current flows from the sink's pin into pd, against the sink
    sink = -np.interp(figures["t_off"] - 10e-9, time, np.real(plot["i(vsink)"]))
    return [("pd_peak_v", figures["pd_peak_v"]), ("recover_us", figures["recover_us"]),
            ("sink_ua", sink * 1e6)]


def run_coil(folder, args):
    plot = _read(folder, "coil.raw")
    return [("q_1ghz", coil_q(plot["frequency"], -plot[f"i({source})"]))
            for source in args.sources]


KINDS = {"ac": run_ac, "thd": run_thd, "hd2": run_hd2, "hd3": run_hd3, "eye": run_eye,
         "loop": run_loop, "coil": run_coil, "overload": run_overload}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pamtia.measure")
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--f0", type=float, default=100e6)
    parser.add_argument("--periods", type=int, default=4)
    parser.add_argument("--order", type=int, default=3)
    parser.add_argument("--baud", type=float, default=1.25e9)
    parser.add_argument("--start", type=float, default=1e-9)
    parser.add_argument("--repeats", type=int, default=2)
    parser.add_argument("--probes", nargs="+", default=["tian"])
    parser.add_argument("--files", nargs="+", default=["hd3.raw"])
    parser.add_argument("--sources", nargs="+", default=["vcoil"])
    args = parser.parse_args(argv)

    if not args.dir:
        print("measure: error: no folder, set SIGNOFF_DIR or pass --dir", file=sys.stderr)
        return 2
    try:
        figures = KINDS[args.kind](args.dir, args)
    except (rawfile.RawFileError, MeasureError) as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1

    return print_figures("measure", figures)


def print_figures(program, figures):
    """Prints name = value lines for signoff, or nothing and 1 if any value is not a number."""
    for name, value in figures:
        if not math.isfinite(value):
            print(f"{program}: error: {name} is not a number", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
