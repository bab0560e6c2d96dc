"""Generates every plot of doc/datasheet.rst from make datasheet-runs and the model's records."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.colors import LogNorm  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "records")]
from pamtia import curves, measure, pam4, rawfile  # noqa: E402

GENERATOR = "doc/plot_datasheet.py"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
COLORS = {"tt": "tab:green", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:purple"}
SIZE = (6, 4)
DPI = 100

# Conditions that the benches set in their decks
AC_IAVG = {"0": "0.0", "500": "0.0005"}
# the curve runs of make datasheet-runs, at iavg=0,500u
CURVE_IAVG = {"0": "0.0", "500": "500u"}
# the specification's bandwidth limit
BANDWIDTH_LIMIT = 750e6
LEVELS_IAVG = {"0": "0.0", "250": "250u", "500": "500u"}
THD_F0 = 100e6
THD_IAVG = "0.00025"
# swing against the average: the thd row's own run at 250 uA, the swing run elsewhere
SWING_CASES = {100: ("swing", "100u"), 175: ("swing", "175u"), 250: ("thd", THD_IAVG),
               325: ("swing", "325u"), 400: ("swing", "400u"), 500: ("swing", "500u")}
EYE_ORDER = 4
BAUD = 1.25e9
PATTERN_START = 1e-9
PATTERN_REPEATS = 2

RECORDS = ROOT / "doc" / "records"
MODEL_LINEARITY = RECORDS / "model_linearity.csv"
MODEL_LINEARITY_COLUMNS = ["amplitude_ua_pp", "iavg_ua", "corner", "thd_dbc",
                           "gain_compression_db", "status"]
# the model's THD hardly moves with the average, so two of them are drawn
MODEL_LINEARITY_IAVG_UA = {250: "-", 500: "--"}
TRANSISTOR_THD = RECORDS / "transistor_thd.csv"
TRANSISTOR_THD_COLUMNS = ["corner", "amplitude_ua_pp", "iavg_ua", "thd_dbc", "status"]
# written from the same records, and naming their run
MODEL_EYE_TABLE = RECORDS / "model_eye.rst"
MODEL_EYE_KEYS = ["raw", "signal", "pattern", "symbols", "baud", "period_start_s", "offset_ui",
                  "means_mv"]
# the means that eye.txt gives are rounded to 0.1 uV, the fold must find them again
MODEL_EYE_TOLERANCE_MV = 0.01

# coil bench: subcircuit and the source that drives its port 1, and its runs by temperature
COILS = {"coil": ("vcoil", "tab:blue"), "coil_tia": ("vtia", "tab:orange")}
COIL_CASES = {27: "tt_temp_27.0", 100: "tt_temp_100.0"}
COIL_Q_LIMIT = 8

# supply-rejection benches: raw file, panel title and what the 1 V AC drives
SUPPLY_PATHS = {"psrr": ("psrr.raw", "Supply path", "vdd"),
                "cathode": ("cathode.raw", "Cathode path", "cathode and pdr")}
# what a panel draws of the outputs: its name in titles and the prefix of its printed worst
SUPPLY_MODES = {"differential": ("outp - outn", ""),
                "common mode": ("outputs' common mode", "cm_")}
# supply plot's panels, top to bottom
SUPPLY_PANELS = [("psrr", "differential"), ("psrr", "common mode"), ("cathode", "differential")]
SUPPLY_IAVG = {"0": "0.0", "500": "500u"}
SUPPLY_SPAN = (1e4, 5e9)
SUPPLY_BAND = "10 kHz to 5 GHz"
SUPPLY_LIMIT_DB = -30
# the outputs' common mode per volt of vdd has an aim in the plan and no row
COMMON_MODE_AIM_DB = 0
SUPPLY_SIZE = (6, 5.4)
# the logs print worst_db and cm_worst_db to 0.001 dB
SUPPLY_TOLERANCE_DB = 0.01

FIGURE_LINE = re.compile(r"^(\S+) (\S+)((?: \S+=\S+)*): (\S+=.*)$")
ROW_LINE = re.compile(r"^row (\S+), (\S+) on the \S+: ")
EXIT_LINE = re.compile(r"^exit status (\d+) after \d+ s$")
RECORD_RUN = re.compile(r"runs of `([^`]+)` on commit (\w+)")


class PlotError(ValueError):
    pass


class Run:
    """One `signoff sim` call of make datasheet-runs: its log and its run folders."""

    def __init__(self, runs, name):
        self.log = Path(runs) / f"{name}.log"
        if not self.log.is_file():
            raise PlotError(f"{self.log}: no log, run make datasheet-runs first")
        lines = self.log.read_text().splitlines()
        if not lines or not lines[0].startswith("$ "):
            raise PlotError(f"{self.log}: the first line is not the command")
        status = EXIT_LINE.match(lines[-1])
        if not status:
            raise PlotError(f"{self.log}: no exit status, the run was cut short")
        self.figures = {}
        self.missed = []
        other = []
        for line in lines[1:-1]:
            match = FIGURE_LINE.match(line)
            row = ROW_LINE.match(line)
            if match:
                bench, corner, condition, values = match.groups()
                pairs = dict(pair.split("=", 1) for pair in values.split(", "))
                self.figures[(bench, corner, condition.strip())] = pairs
            elif row and row.group(2) == "missed":
                self.missed.append(row.group(1))
            elif not (row and row.group(2) == "met") and not line.startswith("Not a sign-off."):
                other.append(line)

        # A missed row also ends signoff sim with status 1, and its curves still
        # belong in the datasheet. Any other line, such as a failed run, fails.
        if status.group(1) != "0" and (other or not self.missed):
            reason = f": {other[0]}" if other else ""
            raise PlotError(f"{self.log}: signoff sim exited with status {status.group(1)}{reason}")
        self.folder = Path(runs) / name / "spec"

    def raw(self, bench, case, name, plotname=None):
        return rawfile.load(self.folder / bench / case / name, plotname)

    def figure(self, bench, corner, name, condition=""):
        try:
            return float(self.figures[(bench, corner, condition)][name])
        except KeyError:
            raise PlotError(f"{self.log}: no {name} printed for {bench} at {corner} "
                            f"{condition}".rstrip()) from None


def commit_of(runs):
    path = Path(runs) / "commit"
    if not path.is_file():
        raise PlotError(f"{path}: missing, run make datasheet-runs first")
    return path.read_text().strip()


def record_source(path):
    """The run that a generated record names in its first line."""
    first = Path(path).read_text().splitlines()[0] if Path(path).is_file() else ""
    match = RECORD_RUN.search(first)
    if not match:
        raise PlotError(f"{path}: the first line names no run")
    return f"{match.group(1)} on commit {match.group(2)}"


def save(figure, out, name, source, layout=True):
    """Writes the PNG with its source in a line under the plot and in its metadata."""
    path = Path(out) / f"{name}.png"
    figure.text(0.995, 0.004, f"{source}, by {GENERATOR}", ha="right", va="bottom",
                fontsize=5.5, color="0.35")
    if layout:
        figure.tight_layout(rect=(0, 0.025, 1, 1))
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True}, metadata={
        "Description": f"Generated by {GENERATOR} from {source}. Do not edit."})
    plt.close(figure)
    print(f"wrote {path}")


def differential(plot):
    return plot["v(outp)"] - plot["v(outn)"]


def model_plots(folder, name, what):
    """One raw file of the model bench at each corner, or none with a printed note when the
    folder lacks it at any corner."""
    paths = {corner: Path(folder) / corner / name for corner in CORNERS} if folder else {}
    missing = [corner for corner, path in paths.items() if not path.is_file()]
    if not paths or missing:
        where = f"no {name} in {folder} at {', '.join(missing)}" if paths else "no model run"
        print(f"note: {where}, so {what} has no model curve")
        return {}
    return {corner: rawfile.load(path) for corner, path in paths.items()}


def with_model(source, model, model_source):
    return f"{source}; model: {model_source}" if model and model_source != source else source


def marker_handles(entries):
    return [plt.Line2D([], [], color=color, linestyle=style, linewidth=width, label=label)
            for color, style, width, label in entries]


def corner_handles(labels=None):
    return [plt.Line2D([], [], color=COLORS[corner], label=(labels or {}).get(corner, corner))
            for corner in CORNERS]


# Transimpedance

def plot_transimpedance(run, out, source, model_folder=None, model_source=None):
    model = model_plots(model_folder, "model_ac.raw", "the transimpedance plot")
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        for label, iavg in AC_IAVG.items():
            plot = run.raw("ac", f"{corner}_iavg_{iavg}", "ac.raw")
            zt = measure.transimpedance(plot["v(outp)"], plot["v(outn)"])
            axes.semilogx(plot["frequency"], 20 * np.log10(np.abs(zt)), color=COLORS[corner],
                          linestyle="-" if label == "0" else "--", linewidth=1)
        if model:
            plot = model[corner]
            zt = measure.transimpedance(plot["v(outp)"], plot["v(outn)"])
            axes.semilogx(np.real(plot["frequency"]), 20 * np.log10(np.abs(zt)),
                          color=COLORS[corner], linestyle=":", linewidth=1.6)
    axes.axhline(60, color="gray", linewidth=0.8, linestyle=":")
    axes.axvline(BANDWIDTH_LIMIT, color="black", linewidth=0.8, linestyle="-.")

    # one legend entry a corner, and one a line style
    entries = [("black", "-", 1, "transistors, 0 uA"), ("black", "--", 1, "transistors, 500 uA")]
    if model:
        entries.append(("black", ":", 1.6, "model, 0 uA"))
    entries += [("gray", ":", 0.8, "limit at 10 MHz, 60 dBohm"),
                ("black", "-.", 0.8, "bandwidth limit, 750 MHz")]
    handles = corner_handles() + marker_handles(entries)
    axes.legend(handles=handles, fontsize=7, ncol=2, loc="lower left")
    axes.set_xlim(1e6, 20e9)
    axes.set_ylim(30, 75)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Transimpedance (dBohm)")
    axes.set_title("Differential transimpedance, extracted core" + (" and model" if model else ""),
                   fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, out, "transimpedance", with_model(source, model, model_source))


# Input noise

def plot_noise(run, out, source):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in ("tt", "ss_hot"):
        plot = run.raw("noise_spectrum", corner, "noise.raw", "noise")
        density = np.abs(plot["inoise_spectrum"]) * 1e12
        total = run.figure("noise_spectrum", corner, "irms_na")
        axes.semilogx(plot["frequency"], density, color=COLORS[corner],
                      label=f"{corner}, {total:.1f} nA rms from 1 MHz to 1 GHz")
    axes.set_xlim(1e6, 1e9)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input noise current (pA/sqrt(Hz))")
    axes.set_title("Input-referred noise density, no photocurrent, extracted core")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="upper left")
    save(figure, out, "noise", source)


# PAM4 eye

def fold_eye(axes, time, signal, symbols, color):
    """Traces of the last repetition over two UI, centred on the best sampling phase."""
    figures = measure.eye_figures(time, signal, symbols, BAUD, PATTERN_START, PATTERN_REPEATS)
    unit = 1 / BAUD
    first = PATTERN_START + ((PATTERN_REPEATS - 1) * len(symbols) + figures["phase_ui"]) * unit
    offsets = np.linspace(-unit, unit, 81)
    for slot in range(1, len(symbols) - 1):
        sample = first + slot * unit
        axes.plot(offsets * 1e12, np.interp(sample + offsets, time, signal) * 1e3,
                  color=color, linewidth=0.5, alpha=0.35)
    axes.axvline(0, color="gray", linewidth=0.8, linestyle=":")
    axes.set_xlim(-unit * 1e12, unit * 1e12)
    axes.grid(True, linewidth=0.3)
    return figures


def plot_eye(run, out, source):
    figure, axes = plt.subplots(figsize=SIZE)
    plot = run.raw("eye_tt", "tt", "eye.raw")
    figures = fold_eye(axes, plot["time"], differential(plot), pam4.debruijn(EYE_ORDER),
                       COLORS["tt"])
    axes.set_xlabel("Time from the sampling instant (ps)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(f"PAM4 eye at 1.25 GBd, transistors, tt, 256 symbols\n"
                   f"eye ratio {figures['eye_ratio']:.3f}, RLM {figures['rlm']:.3f}",
                   fontsize=10)
    save(figure, out, "eye_tt", source)


def read_fold(path):
    """The fold of a long model eye, as model_records.py writes it beside the record."""
    if not Path(path).is_file():
        raise PlotError(f"{path}: missing, the long eye has no fold")
    fold = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        name, equals, value = line.partition(" = ")
        if not equals:
            raise PlotError(f"{path}, line {number}: not a name = value line")
        fold[name.strip()] = value.strip()
    missing = [name for name in MODEL_EYE_KEYS if name not in fold]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    if fold["pattern"] != "prbs13q" or fold["signal"] != "v(outp) - v(outn)":
        raise PlotError(f"{path}: a fold of {fold['signal']} on {fold['pattern']}, "
                        f"not of v(outp) - v(outn) on prbs13q")
    try:
        return {"raw": fold["raw"], "symbols": int(fold["symbols"]), "baud": float(fold["baud"]),
                "start": float(fold["period_start_s"]), "offset_ui": float(fold["offset_ui"]),
                "means_mv": [float(value) for value in fold["means_mv"].split()]}
    except ValueError:
        raise PlotError(f"{path}: unreadable value") from None


def long_eye(time, signal, symbols, fold, points=161):
    """Traces over one UI either side of every sampling instant of the period, and the
    samples grouped by symbol, as the eye figures of model_records.py take them."""
    if len(symbols) != fold["symbols"] or len(fold["means_mv"]) != 4:
        raise PlotError(f"the fold is of {fold['symbols']} symbols and {len(fold['means_mv'])} "
                        f"levels, the pattern has {len(symbols)} symbols")
    unit = 1 / fold["baud"]
    delay = math.floor(fold["offset_ui"])
    slots = np.arange(len(symbols))
    instants = fold["start"] + (slots + fold["offset_ui"] - delay) * unit
    if instants[0] - unit < time[0] or instants[-1] + unit > time[-1]:
        raise PlotError(f"the record from {time[0]:g} to {time[-1]:g} s does not hold the fold")
    offsets = np.linspace(-unit, unit, points)
    traces = np.interp(instants[:, None] + offsets[None, :], time, signal)
    sent = np.asarray(symbols)[(slots - delay) % len(symbols)]
    levels = [traces[sent == level, points // 2] for level in range(4)]
    means = [float(np.mean(level)) * 1e3 for level in levels]
    if max(abs(mean - given) for mean, given in zip(means, fold["means_mv"])) \
            > MODEL_EYE_TOLERANCE_MV:
        raise PlotError(f"the fold gives levels of {', '.join(f'{mean:.4f}' for mean in means)} "
                        f"mV, not the record's {fold['means_mv']}")
    openings = measure.eye_openings(levels)
    swing = levels[3].mean() - levels[0].mean()
    figures = {"rlm": measure.rlm([level.mean() for level in levels]),
               "eye_ratio": min(openings) / (swing / 3)}
    return offsets, traces, figures


def eye_density(traces, edges_mv):
    """Traces through each voltage bin at each time step, one row a bin."""
    return np.array([np.histogram(column * 1e3, edges_mv)[0] for column in traces.T]).T


def plot_model_eye(folder, out, source):
    """The model's PRBS13Q eye at each corner as a density of its traces, on one colour scale."""
    figure, panels = plt.subplots(2, 2, figsize=SIZE, sharex=True, sharey=True)
    symbols = pam4.prbs13q()
    edges_mv = np.linspace(-260, 260, 209)
    densities = []
    for axes, corner in zip(panels.flat, CORNERS):
        fold = read_fold(Path(folder) / corner / "eye.txt")
        plot = rawfile.load(Path(folder) / corner / fold["raw"])
        time = np.real(plot["time"])
        offsets, traces, figures = long_eye(time, np.real(differential(plot)), symbols, fold)
        densities.append((axes, offsets, eye_density(traces, edges_mv)))
        axes.set_title(f"{corner}: RLM {figures['rlm']:.4f}, eye ratio {figures['eye_ratio']:.3f}",
                       fontsize=8)
        axes.tick_params(labelsize=7)

    # empty bins stay white
    norm = LogNorm(vmin=1, vmax=max(counts.max() for _, _, counts in densities))
    shades = plt.get_cmap("viridis").copy()
    shades.set_bad("white")
    for axes, offsets, counts in densities:
        image = axes.imshow(np.ma.masked_less(counts, 1), origin="lower", aspect="auto",
                            cmap=shades, norm=norm, interpolation="nearest",
                            extent=(offsets[0] * 1e12, offsets[-1] * 1e12,
                                    edges_mv[0], edges_mv[-1]))
        axes.axvline(0, color="gray", linewidth=0.6, linestyle=":")
    figure.supxlabel("Time from the sampling instant (ps)", fontsize=9, y=0.035)
    figure.supylabel("outp - outn (mV)", fontsize=9)
    figure.suptitle("PAM4 eye of the model, PRBS13Q, 8191 symbols at 1.25 GBd", fontsize=10)
    figure.tight_layout(rect=(0, 0.06, 0.88, 1))
    bar = figure.colorbar(image, cax=figure.add_axes((0.9, 0.16, 0.02, 0.72)))
    bar.set_label(f"traces per bin of {edges_mv[1] - edges_mv[0]:.1f} mV", fontsize=7)
    bar.ax.tick_params(labelsize=7)
    save(figure, out, "eye_model", source, layout=False)


# Coils

def coil_curves(frequency, current):
    """L and Q of Y11 with port 2 grounded, and the self-resonance where Im(Y11) turns positive."""
    y11 = -current
    inductance = (1 / y11).imag / (2 * np.pi * frequency)
    quality = measure.quality_factor(y11)
    turned = np.nonzero(y11.imag > 0)[0]
    if len(turned) == 0 or turned[0] == 0:
        raise PlotError("the coil sweep holds no self-resonance")
    k = turned[0]
    fraction = -y11.imag[k - 1] / (y11.imag[k] - y11.imag[k - 1])
    resonance = 10 ** (np.log10(frequency[k - 1])
                       + fraction * (np.log10(frequency[k]) - np.log10(frequency[k - 1])))
    return inductance, quality, resonance


def coil_runs(run):
    """L, Q and self-resonance of each coil at each temperature of the coil run."""
    results = {}
    for temperature, case in COIL_CASES.items():
        plot = run.raw("coil", case, "coil.raw")
        frequency = np.real(plot["frequency"])
        for name, (source_name, _) in COILS.items():
            results[(name, temperature)] = (frequency,) + coil_curves(
                frequency, plot[f"i({source_name})"])
    return results


def q_at(frequency, quality, target=1e9):
    return float(np.interp(np.log10(target), np.log10(frequency), quality))


def plot_coils(run, out, source):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    results = coil_runs(run)
    for name, (_, color) in COILS.items():
        for temperature, style in zip(COIL_CASES, ("-", "--")):
            frequency, inductance, quality, resonance = results[(name, temperature)]
            below = frequency < resonance
            if temperature == 27:
                top.semilogx(frequency[below], inductance[below] * 1e9, color=color,
                             label=f"{name}, self-resonance {resonance / 1e9:.2f} GHz")
                for axes in (top, bottom):
                    axes.axvline(resonance, color=color, linewidth=0.8, linestyle=":")
            bottom.semilogx(frequency[below], quality[below], color=color, linestyle=style,
                            label=f"{name}, {temperature} C: {q_at(frequency, quality):.2f} "
                                  "at 1 GHz")
            bottom.plot([1e9], [q_at(frequency, quality)], "o", color=color, markersize=3)
    top.set_ylim(0, 12)
    top.set_ylabel("L (nH)")
    top.set_title("Peaking coils, Y11 with port 2 grounded; L at 27 C, Q at 27 and 100 C",
                  fontsize=9)
    top.legend(fontsize=7, loc="upper left")
    bottom.axhline(COIL_Q_LIMIT, color="gray", linewidth=0.8, linestyle=":")
    bottom.axvline(1e9, color="gray", linewidth=0.6, linestyle=":")
    bottom.set_ylim(0, 16)
    bottom.set_xlim(1e7, 1e10)
    bottom.set_xlabel("Frequency (Hz)")
    bottom.set_ylabel("Q")
    bottom.legend(fontsize=6, ncol=2, loc="upper left",
                  title=f"coil_q row: at least {COIL_Q_LIMIT} at 1 GHz, 27 C", title_fontsize=6)
    for axes in (top, bottom):
        axes.grid(True, which="both", linewidth=0.3)
    save(figure, out, "coils", source)


# Linearity

def read_records(path, columns, numbers):
    """Rows of a record's CSV whose status is run, read by column name; the first line of
    the file, which names its generator, is skipped."""
    if not Path(path).is_file():
        raise PlotError(f"{path}: missing")
    with open(path, newline="") as file:
        reader = csv.DictReader(line for line in file if not line.startswith("#"))
        missing = [name for name in columns if name not in (reader.fieldnames or [])]
        if missing:
            raise PlotError(f"{path}: no column {', '.join(missing)}")
        rows = []
        for number, row in enumerate(reader, start=3):
            if row["status"] != "run":
                continue
            try:
                rows.append({name: float(row[name]) if name in numbers else row[name]
                             for name in columns})
            except (TypeError, ValueError):
                raise PlotError(f"{path}, line {number}: unreadable row {row}") from None
    if not rows:
        raise PlotError(f"{path}: no row that was run")
    return rows


def read_model_linearity(path):
    return read_records(path, MODEL_LINEARITY_COLUMNS,
                        ("amplitude_ua_pp", "iavg_ua", "thd_dbc", "gain_compression_db"))


def read_transistor_thd(path):
    return read_records(path, TRANSISTOR_THD_COLUMNS, ("amplitude_ua_pp", "iavg_ua", "thd_dbc"))


def plot_linearity(out, model_path=MODEL_LINEARITY, transistor_path=TRANSISTOR_THD):
    model = read_model_linearity(model_path)
    transistors = read_transistor_thd(transistor_path)
    figure, (axes, compression) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                               height_ratios=(2, 1))
    for corner in CORNERS:
        for iavg, style in MODEL_LINEARITY_IAVG_UA.items():
            points = sorted((row["amplitude_ua_pp"], row["thd_dbc"], row["gain_compression_db"])
                            for row in model if row["corner"] == corner and row["iavg_ua"] == iavg)
            if not points:
                raise PlotError(f"{model_path}: no run at {corner} around {iavg} uA")
            amplitude, thd, loss = np.array(points).T
            axes.plot(amplitude, thd, color=COLORS[corner], linestyle=style, linewidth=1)
            compression.plot(amplitude, loss, color=COLORS[corner], linestyle=style, linewidth=1)
        for row in transistors:
            if row["corner"] == corner:
                axes.plot([row["amplitude_ua_pp"]], [row["thd_dbc"]], "o", color=COLORS[corner],
                          markersize=5)
    axes.axhline(-30, color="gray", linewidth=0.8, linestyle=":")

    handles = [plt.Line2D([], [], color=COLORS[corner], label=corner) for corner in CORNERS]
    handles += [plt.Line2D([], [], color="black", linestyle=style, linewidth=1,
                           label=f"model, around {iavg} uA")
                for iavg, style in MODEL_LINEARITY_IAVG_UA.items()]
    handles.append(plt.Line2D([], [], color="black", marker="o", linestyle="",
                              label="transistors"))
    handles.append(plt.Line2D([], [], color="gray", linewidth=0.8, linestyle=":",
                              label="thd row's limit, 200 uA pp"))
    axes.legend(handles=handles, fontsize=6, ncol=2, loc="lower right")
    axes.set_xlim(0, 1050)
    axes.set_ylabel("THD (dBc)")
    axes.set_title("THD and compression at 100 MHz against amplitude", fontsize=10)
    axes.grid(True, linewidth=0.3)
    compression.set_xlabel("Photocurrent amplitude (uA pp)")
    compression.set_ylabel("Compression (dB)")
    compression.grid(True, linewidth=0.3)
    save(figure, out, "linearity", f"{model_path.name} and {transistor_path.name} of "
         f"{record_source(model_path)}")


# Supply rejection

def output_response(plot, mode):
    if mode == "common mode":
        return (plot["v(outp)"] + plot["v(outn)"]) / 2
    return differential(plot)


def supply_curve(run, bench, corner, iavg, mode="differential"):
    """Frequency and output per volt (dB) of one run, differential or common mode, which
    must span the rows' sweep and peak at the worst that its log printed."""
    raw_name = SUPPLY_PATHS[bench][0]
    case = f"{corner}_iavg_{iavg}"
    path = run.folder / bench / case / raw_name
    plot = run.raw(bench, case, raw_name)
    frequency = np.real(plot["frequency"])
    gain_db = 20 * np.log10(np.abs(output_response(plot, mode)))
    low, high = SUPPLY_SPAN
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise PlotError(f"{path}: the sweep runs from {frequency[0]:g} to {frequency[-1]:g} Hz, "
                        f"not from {low:g} to {high:g} Hz")
    name = SUPPLY_MODES[mode][1] + "worst_db"
    printed = run.figure(bench, corner, name, f"iavg={iavg}")
    if abs(gain_db.max() - printed) > SUPPLY_TOLERANCE_DB:
        raise PlotError(f"{path}: {name} {gain_db.max():.3f} dB in the raw file, "
                        f"the log printed {printed:g} dB")
    return frequency, gain_db


def plot_supply(runs, out, source):
    figure, panels = plt.subplots(len(SUPPLY_PANELS), 1, figsize=SUPPLY_SIZE, sharex=True)
    for axes, (bench, mode) in zip(panels, SUPPLY_PANELS):
        for corner in CORNERS:
            for label, iavg in SUPPLY_IAVG.items():
                frequency, gain_db = supply_curve(runs[bench], bench, corner, iavg, mode)
                axes.semilogx(frequency, gain_db, color=COLORS[corner],
                              linestyle="-" if label == "0" else "--", linewidth=1)
        if mode == "common mode":
            axes.axhline(COMMON_MODE_AIM_DB, color="black", linewidth=0.8, linestyle=":")
            axes.set_ylabel("(outp + outn)/2 (dB)", fontsize=7)
        else:
            axes.axhline(SUPPLY_LIMIT_DB, color="gray", linewidth=0.8, linestyle=":")
            axes.set_ylim(top=-10)
            axes.set_ylabel("outp - outn (dB)", fontsize=7)
        _, title, driven = SUPPLY_PATHS[bench]
        axes.set_title(f"{title}: {SUPPLY_MODES[mode][0]} per volt on {driven} ({bench} bench)",
                       fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(True, which="both", linewidth=0.3)

    handles = [plt.Line2D([], [], color=COLORS[corner], label=corner) for corner in CORNERS]
    handles += [plt.Line2D([], [], color="black", linestyle=style, label=f"{label} uA")
                for style, label in (("-", "0"), ("--", "500"))]
    handles.append(plt.Line2D([], [], color="gray", linewidth=0.8, linestyle=":",
                              label=f"rows' limit, {SUPPLY_LIMIT_DB} dB"))
    handles.append(plt.Line2D([], [], color="black", linewidth=0.8, linestyle=":",
                              label=f"common-mode aim, {COMMON_MODE_AIM_DB} dB (no row)"))
    panels[-1].legend(handles=handles, fontsize=6, ncol=4, loc="lower right")
    panels[-1].set_xlim(*SUPPLY_SPAN)
    panels[-1].set_xlabel("Frequency (Hz)")
    figure.suptitle(f"Output per volt of ripple, {SUPPLY_BAND}, extracted core", fontsize=10)
    save(figure, out, "supply", source)


# Curves for an integrator

def curve_runs(run, bench, raw_name):
    """Differential response of each corner and average of a curve run, by (corner, label)."""
    curves_by_case = {}
    for corner in CORNERS:
        for label, iavg in CURVE_IAVG.items():
            plot = run.raw(bench, f"{corner}_iavg_{iavg}", raw_name)
            curves_by_case[(corner, label)] = (np.real(plot["frequency"]), differential(plot))
    return curves_by_case


def agrees(value, printed, tolerance):
    """signoff prints five significant digits."""
    return abs(value - printed) <= max(tolerance, 1e-4 * abs(printed))


def checked(run, bench, corner, label, name, value, tolerance):
    """A figure computed here, which must agree with the one that the run's log printed."""
    printed = run.figure(bench, corner, name, f"iavg={CURVE_IAVG[label]}")
    if not agrees(value, printed, tolerance):
        raise PlotError(f"{run.log}: {name} at {corner}, {label} uA is {value:.6g} from the raw "
                        f"file, the log printed {printed:g}")
    return value


def group_delays(run):
    results = {}
    for (corner, label), (frequency, response) in curve_runs(
            run, "group_delay", "group_delay.raw").items():
        figures = curves.delay_figures(frequency, response)
        checked(run, "group_delay", corner, label, "gd_var_ps", figures["gd_var_ps"], 0.01)
        results[(corner, label)] = (frequency, curves.group_delay(frequency, response), figures)
    return results


def plot_group_delay(run, out, source):
    figure, axes = plt.subplots(figsize=SIZE)
    results = group_delays(run)
    labels = {}
    for (corner, label), (frequency, delay, figures) in results.items():
        axes.semilogx(frequency, delay * 1e12, color=COLORS[corner],
                      linestyle="-" if label == "0" else "--", linewidth=1)
        spread = [results[(corner, other)][2]["gd_var_ps"] for other in CURVE_IAVG]
        labels[corner] = f"{corner}: {spread[0]:.1f}, {spread[1]:.1f} ps"
    low, high = curves.DELAY_BAND
    axes.axvspan(low, high, color="0.93", zorder=0)
    axes.axvline(BANDWIDTH_LIMIT, color="black", linewidth=0.8, linestyle="-.")
    entries = [("black", "-", 1, "0 uA"), ("black", "--", 1, "500 uA"),
               ("black", "-.", 0.8, "bandwidth limit, 750 MHz")]
    axes.legend(handles=corner_handles(labels) + marker_handles(entries), fontsize=7, ncol=2,
                loc="lower right", title="max - min from 10 MHz to 1 GHz (shaded), 0 and 500 uA",
                title_fontsize=7)
    # below 10 MHz the offset loop's tail climbs to tens of ns and would hide the band
    axes.set_xlim(low / 2, 3e9)
    axes.set_ylim(0, 300)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Group delay (ps)")
    axes.set_title("Group delay of the differential transimpedance, extracted core", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, out, "group_delay", source)


def plot_output_impedance(run, out, source):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=(2, 1))
    for (corner, label), (frequency, impedance) in curve_runs(run, "zout", "zout.raw").items():
        style = "-" if label == "0" else "--"
        figures = curves.impedance_figures(frequency, impedance)
        checked(run, "zout", corner, label, "zout_10mhz_ohm", figures["zout_10mhz_ohm"], 0.01)
        top.semilogx(frequency, np.abs(impedance), color=COLORS[corner], linestyle=style,
                     linewidth=1)
        bottom.semilogx(frequency, np.degrees(np.angle(impedance)), color=COLORS[corner],
                        linestyle=style, linewidth=1)
    entries = [("black", "-", 1, "0 uA"), ("black", "--", 1, "500 uA")]
    top.legend(handles=corner_handles() + marker_handles(entries), fontsize=7, ncol=3,
               loc="upper left")
    top.set_ylim(bottom=0)
    top.set_ylabel("|Z| (ohm)")
    top.set_title("Differential output impedance, outp to outn, no load on the outputs",
                  fontsize=10)
    bottom.set_ylim(-90, 90)
    bottom.set_yticks([-90, -45, 0, 45, 90])
    bottom.set_ylabel("Phase (deg)")
    bottom.set_xlim(1e6, 1e10)
    bottom.set_xlabel("Frequency (Hz)")
    for axes in (top, bottom):
        axes.grid(True, which="both", linewidth=0.3)
    save(figure, out, "output_impedance", source)


def low_band(run):
    results = {}
    for (corner, label), (frequency, response) in curve_runs(
            run, "low_cutoff", "low_cutoff.raw").items():
        cutoff_khz = checked(run, "low_cutoff", corner, label, "f_low_khz",
                             curves.low_cutoff(frequency, response) / 1e3, 0.01)
        results[(corner, label)] = (frequency, 20 * np.log10(np.abs(response)), cutoff_khz)
    return results


def step_traces(run):
    """Transistors' differential output after the step, from its level before it, by corner."""
    traces = {}
    for corner in CORNERS:
        plot = run.raw("step", corner, "step.raw")
        time, signal = np.real(plot["time"]), np.real(differential(plot))
        figures = curves.settling(time, signal)
        printed = run.figure("step", corner, "settle_us")
        if not agrees(figures["settle_us"], printed, 0.001):
            raise PlotError(f"{run.log}: settling at {corner} is {figures['settle_us']:.4f} us "
                            f"from the raw file, the log printed {printed:g}")
        traces[corner] = step_from_level(time, signal) + (figures["settle_us"],)
    return traces


def step_from_level(time, signal):
    before = np.nonzero(time < curves.STEP_AT)[0][-1]
    return time - curves.STEP_AT, signal - signal[before]


def model_steps(folder):
    traces = {}
    for corner, plot in model_plots(folder, "model_step.raw", "the step plot").items():
        time, signal = np.real(plot["time"]), np.real(differential(plot))
        try:
            settle = curves.settling(time, signal)["settle_us"]
        except measure.MeasureError as error:
            print(f"note: the model's step at {corner}: {error}")
            settle = math.nan
        traces[corner] = step_from_level(time, signal) + (settle,)
    return traces


def plot_offset_loop(runs, out, source, model_folder=None, model_source=None):
    """Low-frequency transimpedance with the loop's cutoff, and the settling after a step."""
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.2))
    labels = {}
    results = low_band(runs["low_cutoff"])
    for (corner, label), (frequency, gain_db, cutoff_khz) in results.items():
        top.semilogx(frequency, gain_db, color=COLORS[corner],
                     linestyle="-" if label == "0" else "--", linewidth=1)
        top.plot([cutoff_khz * 1e3], [np.interp(np.log10(cutoff_khz * 1e3), np.log10(frequency),
                                                 gain_db)], "o", color=COLORS[corner],
                 markersize=3)
        labels[corner] = ", ".join(f"{results[(corner, other)][2]:.0f}" for other in CURVE_IAVG) \
            + " kHz"
    top.legend(handles=corner_handles({corner: f"{corner}: {text}" for corner, text in
                                       labels.items()})
               + marker_handles([("black", "-", 1, "0 uA"), ("black", "--", 1, "500 uA")]),
               fontsize=6, ncol=3, loc="lower right", title="-3 dB corner (dots), 0 and 500 uA",
               title_fontsize=6)
    top.set_xlim(1e3, 20e6)
    top.set_ylim(35, 72)
    top.set_xlabel("Frequency (Hz)", fontsize=8)
    top.set_ylabel("Transimpedance (dBohm)", fontsize=8)
    top.set_title("Offset loop: high-pass corner of the transimpedance", fontsize=9)

    model = model_steps(model_folder)
    for corner, (time, signal, settle) in step_traces(runs["step"]).items():
        bottom.plot(time * 1e6, signal * 1e3, color=COLORS[corner], linewidth=1,
                    label=f"{corner}: {settle:.2f} us")
        if corner in model:
            time, signal, settle = model[corner]
            bottom.plot(time * 1e6, signal * 1e3, color=COLORS[corner], linewidth=1,
                        linestyle=":", label=f"model: {settle:.2f} us")
    for level in (-10, 10):
        bottom.axhline(level, color="0.5", linewidth=0.8, linestyle="--")
    # linear within the settling band, logarithmic beyond it; the empty negative side
    # holds the legend
    bottom.set_yscale("symlog", linthresh=10, linscale=1)
    bottom.set_ylim(-1000, 1000)
    bottom.set_xlim(-0.5, 12)
    bottom.set_xlabel("Time from the step (us)", fontsize=8)
    bottom.set_ylabel("outp - outn from its level\nbefore the step (mV)", fontsize=8)
    bottom.set_title("Step of photocurrent from 0 to 500 uA, settling within 10 mV (grey)",
                     fontsize=9)
    bottom.legend(fontsize=6, ncol=2 if model else 1, loc="lower right",
                  title="transistors" + (", model (dotted)" if model else ""), title_fontsize=6)
    for axes in (top, bottom):
        axes.grid(True, which="both", linewidth=0.3)
        axes.tick_params(labelsize=7)
    save(figure, out, "offset_loop", with_model(source, model, model_source))


def swing_points(runs):
    """Differential swing (mV pp) and THD of the last four periods, by corner and average."""
    points = {}
    for corner in CORNERS:
        for iavg_ua, (name, iavg) in SWING_CASES.items():
            plot = runs[name].raw("thd", f"{corner}_iavg_{iavg}", "thd.raw")
            time = np.real(plot["time"])
            signal = np.real(differential(plot))
            last = time >= time[-1] - 4 / THD_F0
            thd = measure.thd_dbc(time, signal, THD_F0)
            printed = runs[name].figure("thd", corner, "thd_dbc", f"iavg={iavg}")
            if not agrees(thd, printed, 0.01):
                raise PlotError(f"{runs[name].log}: THD at {corner}, {iavg_ua} uA is {thd:.3f} "
                                f"dBc from the raw file, the log printed {printed:g}")
            points[(corner, iavg_ua)] = (float(np.ptp(signal[last])) * 1e3, thd)
    return points


def plot_swing(runs, out, source):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=(3, 2))
    points = swing_points(runs)
    for corner in CORNERS:
        currents = list(SWING_CASES)
        swing, thd = np.array([points[(corner, iavg)] for iavg in currents]).T
        top.plot(currents, swing, "o-", color=COLORS[corner], markersize=3, linewidth=1,
                 label=corner)
        bottom.plot(currents, thd, "o-", color=COLORS[corner], markersize=3, linewidth=1)
    bottom.axhline(-30, color="gray", linewidth=0.8, linestyle=":", label="thd row's limit")
    bottom.legend(fontsize=7, loc="center right")
    top.legend(fontsize=7, ncol=4, loc="lower center")
    top.set_ylim(0, 1.2 * max(swing for swing, _ in points.values()))
    top.set_ylabel("outp - outn (mV pp)", fontsize=8)
    top.set_title("Output swing at 200 uA pp, 100 MHz, against the average photocurrent",
                  fontsize=10)
    bottom.set_ylabel("THD (dBc)", fontsize=8)
    bottom.set_xlim(0, 520)
    bottom.set_xlabel("Average photocurrent (uA); the trough reaches 0 at 100 uA", fontsize=8)
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
        axes.tick_params(labelsize=7)
    save(figure, out, "swing", source)


# Figures for the datasheet's text

def print_figures(runs):
    print("Pin levels (levels bench, operating point)")
    levels = runs["levels"]
    for corner in CORNERS:
        for label, iavg in LEVELS_IAVG.items():
            values = [levels.figure("levels", corner, name, f"iavg={iavg}")
                      for name in ("pd_v", "outp_v", "outn_v", "cm_v")]
            print(f"  {corner:8} {label:>4} uA  pd {values[0]:.3f} V  "
                  f"outp {values[1]:.3f} V  outn {values[2]:.3f} V  common mode {values[3]:.3f} V")

    print("Output swing at 200 uA pp, 100 MHz (thd bench, last four periods)")
    for corner in CORNERS:
        plot = runs["thd"].raw("thd", f"{corner}_iavg_{THD_IAVG}", "thd.raw")
        last = plot["time"] >= plot["time"][-1] - 4 / THD_F0
        swing = differential(plot)[last]
        single = plot["v(outp)"][last]
        print(f"  {corner:8} differential {np.ptp(swing) * 1e3:.0f} mV pp, "
              f"outp {np.ptp(single) * 1e3:.0f} mV pp, "
              f"THD {measure.thd_dbc(plot['time'], differential(plot), THD_F0):.1f} dBc")

    print("Power with no photocurrent (power bench)")
    for corner in CORNERS:
        print(f"  {corner:8} {runs['power'].figure('power', corner, 'power_mw', 'iavg=0.0'):.2f} mW")

    print("Coils at 27 and 100 C (coil bench, ngspice sweep of the generated subcircuits)")
    for (name, temperature), (frequency, inductance, quality, resonance) in \
            coil_runs(runs["coil"]).items():
        at = np.argmin(np.abs(frequency - 1e9))
        peak = np.argmax(np.where(frequency < resonance, quality, 0))
        print(f"  {name:8} {temperature:3} C  L {inductance[0] * 1e9:.2f} nH at "
              f"{frequency[0] / 1e6:.0f} MHz, L {inductance[at] * 1e9:.2f} nH and Q "
              f"{quality[at]:.2f} at {frequency[at] / 1e9:.3g} GHz, highest Q {quality[peak]:.2f} "
              f"at {frequency[peak] / 1e9:.2f} GHz, self-resonance {resonance / 1e9:.2f} GHz")

    print("Noise density (noise_spectrum bench)")
    for corner in ("tt", "ss_hot"):
        plot = runs["noise"].raw("noise_spectrum", corner, "noise.raw", "noise")
        density = np.abs(plot["inoise_spectrum"]) * 1e12
        points = ", ".join(f"{np.interp(np.log10(f), np.log10(plot['frequency']), density):.2f} "
                           f"at {f / 1e6:g} MHz" for f in (1e6, 100e6, 1e9))
        print(f"  {corner:8} pA/sqrt(Hz): {points}")

    print_supply(runs)
    print_curves(runs)

    for name, run in runs.items():
        if run.missed:
            print(f"Rows missed in {name}.log: {', '.join(run.missed)}")


def print_supply(runs):
    for bench, mode in SUPPLY_PANELS:
        _, title, driven = SUPPLY_PATHS[bench]
        what, prefix = SUPPLY_MODES[mode]
        if mode == "common mode":
            bound = f"aim {COMMON_MODE_AIM_DB} dB, no row"
        else:
            bound = f"limit {SUPPLY_LIMIT_DB} dB"
        print(f"{title}, worst {what} per volt on {driven} from {SUPPLY_BAND} "
              f"({bench} bench, {bound})")
        for corner in CORNERS:
            worst = []
            for label, iavg in SUPPLY_IAVG.items():
                condition = f"iavg={iavg}"
                worst.append((runs[bench].figure(bench, corner, f"{prefix}worst_db", condition),
                              label,
                              runs[bench].figure(bench, corner, f"{prefix}worst_mhz", condition)))
            cases = ", ".join(f"{label} uA {db:.2f} dB at {mhz:g} MHz" for db, label, mhz in worst)
            print(f"  {corner:8} {cases}, worst {max(worst)[0]:.2f} dB")


def print_curves(runs):
    print("Group delay of the differential transimpedance (group_delay bench), 0 and 500 uA")
    for (corner, label), (frequency, delay, figures) in group_delays(runs["group_delay"]).items():
        upper = (frequency >= 30e6) & (frequency <= 1e9)
        print(f"  {corner:8} {label:>4} uA  {figures['gd_10mhz_ps']:.1f} ps at 10 MHz, "
              f"{figures['gd_1ghz_ps']:.1f} ps at 1 GHz, max - min from 10 MHz to 1 GHz "
              f"{figures['gd_var_ps']:.1f} ps, from 30 MHz to 1 GHz "
              f"{np.ptp(delay[upper]) * 1e12:.1f} ps")

    print("Differential output impedance, no load on the outputs (zout bench)")
    for (corner, label), (frequency, impedance) in curve_runs(
            runs["zout"], "zout", "zout.raw").items():
        figures = curves.impedance_figures(frequency, impedance)
        print(f"  {corner:8} {label:>4} uA  {figures['zout_10mhz_ohm']:.0f} ohm at 10 MHz, "
              f"{figures['zout_1ghz_ohm']:.0f} ohm at 1 GHz, peak {figures['zout_peak_ohm']:.0f} "
              f"ohm at {figures['zout_peak_mhz']:.0f} MHz")

    print("Offset loop: -3 dB high-pass corner (low_cutoff bench) and settling within 10 mV "
          "after a 0 to 500 uA step (step bench)")
    cutoffs = low_band(runs["low_cutoff"])
    steps = step_traces(runs["step"])
    for corner in CORNERS:
        print(f"  {corner:8} corner {cutoffs[(corner, '0')][2]:.1f} kHz at 0 uA, "
              f"{cutoffs[(corner, '500')][2]:.1f} kHz at 500 uA; settling "
              f"{steps[corner][2]:.2f} us, "
              f"excursion {runs['step'].figure('step', corner, 'excursion_mv'):.0f} mV")
    print("  highest transimpedance under 10 MHz, above its 10 MHz value")
    for (corner, label), (frequency, gain_db, _) in cutoffs.items():
        reference = np.interp(np.log10(10e6), np.log10(frequency), gain_db)
        peak = np.argmax(np.where(frequency <= 10e6, gain_db, -np.inf))
        print(f"  {corner:8} {label:>4} uA  {gain_db[peak] - reference:.2f} dB at "
              f"{frequency[peak] / 1e6:.2f} MHz")

    print("Output swing at 200 uA pp, 100 MHz, last four periods (thd bench), mV pp and dBc")
    points = swing_points(runs)
    for corner in CORNERS:
        print(f"  {corner:8} " + ", ".join(f"{iavg} uA {points[(corner, iavg)][0]:.0f} mV pp "
                                           f"{points[(corner, iavg)][1]:.1f} dBc"
                                           for iavg in SWING_CASES))


def model_sources(args, runs_folder, source):
    """Folders of the model bench and of the long model eye, each with the run that made it:
    the datasheet runs' own unless given."""
    model_folder, model_source = args.model_runs, args.model_source
    if model_folder is None and (runs_folder / "model.log").is_file():
        Run(runs_folder, "model")
        model_folder, model_source = runs_folder / "model" / "spec" / "model", source
    elif model_folder is not None and model_source is None:
        model_source = f"the model bench in {model_folder}"

    eye_folder, eye_source = args.model_eye, None
    if eye_folder is not None:
        eye_source = f"model_eye_long.raw and eye.txt of {record_source(MODEL_EYE_TABLE)}"
    elif (runs_folder / "model_eye.log").is_file():
        Run(runs_folder, "model_eye")
        eye_folder, eye_source = runs_folder / "model_eye", source
    return model_folder, model_source, eye_folder, eye_source


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plot_datasheet.py")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "datasheet",
                        help="folder of make datasheet-runs")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    parser.add_argument("--model-linearity", type=Path, default=MODEL_LINEARITY)
    parser.add_argument("--transistor-thd", type=Path, default=TRANSISTOR_THD)
    parser.add_argument("--model-eye", type=Path,
                        help="folder of the long model eyes of make model-records, in place of "
                             "those of the datasheet runs")
    parser.add_argument("--model-runs", type=Path,
                        help="spec/model folder of a run of the model bench, in place of the "
                             "datasheet runs' own, for the model's AC and step curves")
    parser.add_argument("--model-source", help="the run that made --model-runs, for the PNG")
    args = parser.parse_args(argv)

    try:
        commit = commit_of(args.runs)
        names = ["ac", "noise", "eye_tt", "thd", "coil", "levels", "power", "psrr", "cathode",
                 "group_delay", "zout", "low_cutoff", "step", "swing"]
        runs = {name: Run(args.runs, name) for name in names}
        Path(args.out).mkdir(parents=True, exist_ok=True)
        source = f"make datasheet-runs on commit {commit}"
        model_folder, model_source, eye_folder, eye_source = model_sources(args, args.runs,
                                                                           source)
        plot_transimpedance(runs["ac"], args.out, source, model_folder, model_source)
        plot_noise(runs["noise"], args.out, source)
        plot_eye(runs["eye_tt"], args.out, source)
        plot_coils(runs["coil"], args.out, source)
        plot_supply(runs, args.out, source)
        plot_group_delay(runs["group_delay"], args.out, source)
        plot_output_impedance(runs["zout"], args.out, source)
        plot_offset_loop(runs, args.out, source, model_folder, model_source)
        plot_swing(runs, args.out, source)
        plot_linearity(args.out, args.model_linearity, args.transistor_thd)
        if eye_folder is None:
            print(f"note: no model eye in {args.runs / 'model_eye'}, "
                  "eye_model.png is left as it is")
        else:
            plot_model_eye(eye_folder, args.out, eye_source)
        print(f"Figures of make datasheet-runs on commit {commit}")
        print_figures(runs)
    except (PlotError, rawfile.RawFileError, measure.MeasureError) as error:
        print(f"plot_datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
