"""Figures of the datasheet's curve benches, read from their raw files in $SIGNOFF_DIR."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from pamtia import rawfile
from pamtia.measure import MeasureError, print_figures, step_settling

# group delay band, and the step of step.sp
DELAY_BAND = (10e6, 1e9)
REFERENCE = 10e6
STEP_AT = 1e-6
SETTLE_BAND = 10e-3
# the output must stay inside the band this long before the run ends
SETTLE_MARGIN = 2e-6


def _sweep(frequency, response):
    frequency = np.real(np.asarray(frequency)).astype(float)
    response = np.asarray(response, complex)
    if len(frequency) < 3 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency sweep must be positive and rising")
    if len(response) != len(frequency) or not np.all(np.isfinite(response)):
        raise MeasureError("response holds nan or inf, or differs from the sweep in length")
    return frequency, response


def _inside(frequency, low, high):
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz does not "
                           f"hold {low:g} to {high:g} Hz")
    return (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))


def _at(frequency, values, target):
    _inside(frequency, target, target)
    return float(np.interp(np.log10(target), np.log10(frequency), values))


# Group delay

def group_delay(frequency, response):
    """-d(phase)/d(omega) in seconds at each point, central differences on the unwrapped phase."""
    frequency, response = _sweep(frequency, response)
    phase = np.unwrap(np.angle(response))
    return -np.gradient(phase, 2 * np.pi * frequency)


def delay_figures(frequency, response, band=DELAY_BAND):
    frequency, response = _sweep(frequency, response)
    delay = group_delay(frequency, response)
    inside = _inside(frequency, *band)
    edges = [_at(frequency, delay, edge) for edge in band]
    spread = np.concatenate((delay[inside], edges))
    return {"gd_10mhz_ps": _at(frequency, delay, 10e6) * 1e12,
            "gd_1ghz_ps": _at(frequency, delay, 1e9) * 1e12,
            "gd_var_ps": float(np.ptp(spread)) * 1e12}


# Low-frequency cutoff

def low_cutoff(frequency, response, reference=REFERENCE):
    """Highest frequency under the reference where the gain has fallen 3 dB below its value
    there, linear in log frequency between points."""
    frequency, response = _sweep(frequency, response)
    gain_db = 20 * np.log10(np.abs(response))
    target = _at(frequency, gain_db, reference) - 3
    below = np.nonzero((frequency < reference) & (gain_db < target))[0]
    if len(below) == 0:
        raise MeasureError(f"the gain never falls 3 dB under its {reference:g} Hz value "
                           "below that frequency")
    k = below[-1]
    fraction = (target - gain_db[k]) / (gain_db[k + 1] - gain_db[k])
    low, high = np.log10(frequency[k]), np.log10(frequency[k + 1])
    return float(10 ** (low + fraction * (high - low)))


# Output impedance

def impedance_figures(frequency, impedance):
    frequency, impedance = _sweep(frequency, impedance)
    magnitude = np.abs(impedance)
    peak = int(np.argmax(magnitude))
    return {"zout_10mhz_ohm": _at(frequency, magnitude, 10e6),
            "zout_1ghz_ohm": _at(frequency, magnitude, 1e9),
            "zout_peak_ohm": float(magnitude[peak]),
            "zout_peak_mhz": float(frequency[peak]) / 1e6}


# Step settling

def settling(time, signal, step_at=STEP_AT, band=SETTLE_BAND, margin=SETTLE_MARGIN):
    """Time from the step until the signal stays within band of its level before the step."""
    figures = step_settling(time, signal, step_at, band, margin)
    if not figures.pop("settled"):
        raise MeasureError(f"step: not settled {figures['settle_us']:g} us after the step "
                           f"({figures['offset_end_mv']:.1f} mV off)")
    return figures


# Command line

def _differential(folder, name):
    plot = rawfile.load(Path(folder) / name)
    return plot, plot["v(outp)"] - plot["v(outn)"]


def run_group_delay(folder):
    plot, response = _differential(folder, "group_delay.raw")
    return delay_figures(plot["frequency"], response)


def run_low_cutoff(folder):
    plot, response = _differential(folder, "low_cutoff.raw")
    return {"f_low_khz": low_cutoff(plot["frequency"], response) / 1e3}


def run_zout(folder):
    plot, impedance = _differential(folder, "zout.raw")
    return impedance_figures(plot["frequency"], impedance)


def run_step(folder):
    plot, signal = _differential(folder, "step.raw")
    return settling(np.real(plot["time"]), np.real(signal))


KINDS = {"group_delay": run_group_delay, "low_cutoff": run_low_cutoff, "zout": run_zout,
         "step": run_step}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pamtia.curves")
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.dir:
        print("curves: error: no folder, set SIGNOFF_DIR or pass --dir", file=sys.stderr)
        return 2
    try:
        figures = KINDS[args.kind](args.dir)
    except (rawfile.RawFileError, MeasureError) as error:
        print(f"curves: error: {error}", file=sys.stderr)
        return 1
    return print_figures("curves", list(figures.items()))


if __name__ == "__main__":
    sys.exit(main())
