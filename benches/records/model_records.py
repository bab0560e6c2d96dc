"""Long records on the behavioural model: the PRBS13Q eye, the linearity sweep and their tables."""

import argparse
import csv
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(Path(__file__).resolve().parent), str(ROOT)]

from pamtia import measure, pam4, rawfile
from tabulate import Log, RecordError, commit, literal, table

DECKS = ROOT / "benches" / "records"
EYE_DECK = DECKS / "model_eye_long.sp"
LINEARITY_DECK = DECKS / "model_linearity.sp"
CARD_FILES = ("model.inc", "rx_frontend.osdi")

# eye: the deck's pattern and its timing
BAUD = 1.25e9
START = 1e-9
LEAD = 64
EYE_SWING_UA_PP = 200

# linearity sweep at 100 MHz; 50 uA pp is the small-signal reference
F0 = 100e6
AMPLITUDES_UA_PP = (50, 100, 200, 300, 500, 700, 1000)
CURRENTS_UA = (0, 125, 250, 375, 500)
REFERENCE_UA_PP = 50
BELOW_ZERO = "not run: the trough would take the photocurrent below zero"

# Transistor points on the sweep at each corner, extracted core: the thd row's
# bench of signoff/tia.toml at its own point, and its deck as thd_points of
# benches/records/model_records.toml at 500 and 1000 uA pp around 500 uA, the
# sweep's top. THD comes from each log, HD2 and HD3 from the thd.raw that each
# run leaves in its folder. A model point more than DISAGREE_DB off is written
# down beside it.
TRANSISTOR_POINTS = (
    (250, 200, "thd.log", "thd", "iavg=0.00025"),
    (500, 500, "thd_points.log", "thd_points", "iavg=500u ipp=500u"),
    (500, 1000, "thd_points.log", "thd_points", "iavg=500u ipp=1000u"),
)
DISAGREE_DB = 3.0


class RunError(RuntimeError):
    pass


# Runs

def prepare(folder, cards, corner, deck):
    """A fresh run folder with the corner's model card, the compiled model and the deck."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for name in CARD_FILES:
        source = cards / corner / name
        if not source.is_file():
            raise RunError(f"{source} is missing, the model card was not made")
        shutil.copy(source, folder / name)
    shutil.copy(deck, folder / deck.name)
    (folder / ".spiceinit").write_text("set num_threads=1\n")


def ngspice(folder, deck, output):
    log = folder / (deck.stem + ".log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    lines = log.read_text(errors="replace").splitlines()
    trouble = [line.strip() for line in lines
               if line.lstrip().lower().startswith(("error", "fatal"))
               or "simulation(s) aborted" in line or "timestep too small" in line]
    if status != 0 or trouble:
        raise RunError(f"ngspice failed (exit {status}): {'; '.join(trouble[:3])}")
    if not (folder / output).is_file():
        raise RunError(f"ngspice wrote no {output}")
    plot = rawfile.load(folder / output)
    return np.real(plot["time"]), np.real(plot["v(outp)"] - plot["v(outn)"])


def failure(error):
    return " ".join(f"failed: {error}".split())


def write_csv(path, fields, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields, extrasaction="ignore",
                                lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def read_csv(path):
    if not path.is_file():
        raise RecordError(f"{path}: missing, the run did not finish")
    with open(path, newline="") as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


EYE_FIELDS = ["corner", "status", "rlm", "eye_ratio", "height_low_mv", "height_middle_mv",
              "height_upper_mv", "width_low_ui", "width_middle_ui", "width_upper_ui",
              "offset_ui"]
EYES = ("low", "middle", "upper")


def run_eye(cards, corner, folder):
    prepare(folder, cards, corner, EYE_DECK)
    subprocess.run([sys.executable, "-m", "pamtia.pam4", "--pattern", "prbs13q",
                    "--repeats", "1", "--lead", str(LEAD), "--start", f"{START:g}",
                    "--baud", f"{BAUD:g}", "--swing", f"{EYE_SWING_UA_PP * 1e-6:g}",
                    "--out", str(folder / "prbs13q.inc")], cwd=ROOT, check=True)
    time, signal = ngspice(folder, EYE_DECK, "model_eye_long.raw")
    period_start = START + LEAD / BAUD
    figures = measure.eye_figures(time, signal, pam4.prbs13q(), BAUD, period_start, repeats=1,
                                  widths=True)
    row = {"corner": corner, "status": "run", "rlm": figures["rlm"],
           "eye_ratio": figures["eye_ratio"],
           "offset_ui": figures["delay_ui"] + figures["phase_ui"]}
    for eye, height, width in zip(EYES, figures["heights"], figures["widths_ui"]):
        row[f"height_{eye}_mv"] = height * 1e3
        row[f"width_{eye}_ui"] = width

    # the fold, for a plot of the long eye from model_eye_long.raw
    fold = {"raw": "model_eye_long.raw", "signal": "v(outp) - v(outn)", "pattern": "prbs13q",
            "seed": f"{pam4.PRBS13_SEED:#06x}", "symbols": len(pam4.prbs13q()),
            "baud": f"{BAUD:g}", "period_start_s": f"{period_start:.6g}",
            "offset_ui": f"{row['offset_ui']:.6g}",
            "means_mv": " ".join(f"{mean * 1e3:.4f}" for mean in figures["means"])}
    (folder / "eye.txt").write_text("".join(f"{name} = {value}\n" for name, value in fold.items()))
    return row


def eye(cards, corners, out):
    out.mkdir(parents=True, exist_ok=True)
    rows = []
    for corner in corners:
        try:
            row = run_eye(cards, corner, out / corner)
            print(f"model_eye {corner}: " + ", ".join(
                f"{name}={row[name]:.6g}" for name in EYE_FIELDS[2:]), flush=True)
        except (RunError, OSError, subprocess.CalledProcessError, rawfile.RawFileError,
                measure.MeasureError) as error:
            row = {"corner": corner, "status": failure(error)}
            print(f"model_eye {corner}: {row['status']}", flush=True)
        rows.append(row)
    write_csv(out / "eye.csv", EYE_FIELDS, rows)
    return all(row["status"] == "run" for row in rows)


LINEARITY_FIELDS = ["corner", "iavg_ua", "amplitude_ua_pp", "status", "thd_dbc", "hd2_dbc",
                    "hd3_dbc", "zt_ohm"]


def harmonics(time, signal):
    """THD, HD2 and HD3 at F0 over the last four periods, in dBc."""
    return {"thd_dbc": measure.thd_dbc(time, signal, F0),
            "hd2_dbc": measure.harmonic_dbc(time, signal, F0, 2),
            "hd3_dbc": measure.harmonic_dbc(time, signal, F0, 3)}


def run_point(cards, corner, folder, iavg, amplitude):
    prepare(folder, cards, corner, LINEARITY_DECK)
    (folder / "params.inc").write_text(f".param iavg={iavg}u ipp={amplitude}u\n")
    time, signal = ngspice(folder, LINEARITY_DECK, "model_linearity.raw")
    peak = measure.fundamental_amplitude(time, signal, F0)
    return {**harmonics(time, signal), "zt_ohm": peak / (amplitude * 1e-6 / 2)}


def linearity(cards, corners, out):
    out.mkdir(parents=True, exist_ok=True)
    rows = []
    for corner in corners:
        for iavg in CURRENTS_UA:
            for amplitude in AMPLITUDES_UA_PP:
                row = {"corner": corner, "iavg_ua": iavg, "amplitude_ua_pp": amplitude}
                where = f"model_linearity {corner} iavg={iavg}u ipp={amplitude}u"
                if amplitude / 2 > iavg:
                    row["status"] = BELOW_ZERO
                    print(f"{where}: {BELOW_ZERO}", flush=True)
                    rows.append(row)
                    continue
                try:
                    row.update(run_point(cards, corner, out / corner / f"iavg{iavg}_ipp{amplitude}",
                                         iavg, amplitude))
                    row["status"] = "run"
                    print(f"{where}: " + ", ".join(f"{name}={row[name]:.6g}" for name in
                                                   ("thd_dbc", "hd2_dbc", "hd3_dbc", "zt_ohm")),
                          flush=True)
                except (RunError, OSError, rawfile.RawFileError, measure.MeasureError) as error:
                    row["status"] = failure(error)
                    print(f"{where}: {row['status']}", flush=True)
                rows.append(row)
    write_csv(out / "points.csv", LINEARITY_FIELDS, rows)
    return not any(row["status"].startswith("failed") for row in rows)


# Tables

def value(text, digits):
    return f"{float(text):.{digits}f}" if text not in (None, "") else ""


def header_line(kind, command):
    return (f"{kind} Generated by benches/records/model_records.py from the runs of "
            f"`{command}` on commit {commit()}. Do not edit.")


def runs_text(logs):
    lines = [f"{log.command}   # exit {log.status}, {log.seconds} s" for log in logs]
    return "The commands, their exit status and wall time were:\n\n" + literal(lines)


def failures_text(rows, key):
    failed = [row for row in rows if row["status"].startswith("failed")]
    if not failed:
        return ""
    lines = [f"{key(row)}: {row['status']}" for row in failed]
    return "These runs failed:\n\n" + literal(lines)


def cards_table(log, corners, folder):
    rows = []
    for corner in corners:
        present = all((folder / corner / name).is_file() for name in CARD_FILES)
        figures = [log.figure("model", corner, name) for name in
                   ("model_bw_mhz", "transistor_bw_mhz", "bw_error_pct", "rlm", "model_thd_dbc")]
        cells = [f"{float(text):.4g}" if text else "not printed" for text in figures]
        rows.append([corner, "written" if present else "missing"] + cells)
    return table(["Corner", "Card", "Model bw (MHz)", "Transistor bw (MHz)", "Bw error (%)",
                  "RLM, 256 symbols", "THD (dBc)"], rows)


def eye_tables(records, corners, command, doc):
    cards_log = Log(records / "model" / "cards.log")
    eye_log = Log(records / "model" / "eye.log")
    rows = {row["corner"]: row for row in read_csv(records / "model_eye" / "eye.csv")}

    text = [header_line("..", command) + "\n\n",
            f"Made by ``{command}`` on commit {commit()}. ",
            "Netlists of the model cards, as signoff gives them: "
            f"{(cards_log.netlists or 'not printed').rstrip('.')}. ",
            runs_text([cards_log, eye_log])]

    cells = []
    for corner in corners:
        row = rows.get(corner)
        if row is None:
            cells.append([corner, "not run"] + [""] * 7)
        elif row["status"] != "run":
            cells.append([corner, "failed"] + [""] * 7)
        else:
            cells.append([corner, value(row["rlm"], 4)]
                         + [value(row[f"height_{eye}_mv"], 1) for eye in EYES]
                         + [value(row[f"width_{eye}_ui"], 3) for eye in EYES]
                         + [value(row["eye_ratio"], 3)])
    text.append("PRBS13Q eye of the model, 200 uA pp around 250 uA at 1.25 GBd, heights and "
                "widths of the low, middle and upper eye\n\n")
    text.append(table(["Corner", "RLM", "Low (mV)", "Middle (mV)", "Upper (mV)", "Low (UI)",
                       "Middle (UI)", "Upper (UI)", "Eye ratio"], cells) + "\n")
    text.append(failures_text(list(rows.values()), lambda row: row["corner"]))
    text.append("Model cards and the model bench's own figures\n\n")
    text.append(cards_table(cards_log, corners, records / "model" / "cards" / "spec" / "model"))
    (doc / "model_eye.rst").write_text("".join(text))


def transistor_harmonics(records, log, bench, corner, condition):
    """HD2 and HD3 from the thd.raw that a transistor point's run left in its folder."""
    name = "_".join([corner] + condition.replace("=", "_").split())
    path = records / "model" / Path(log).stem / "spec" / bench / name / "thd.raw"
    plot = rawfile.load(path)
    figures = harmonics(np.real(plot["time"]), np.real(plot["v(outp)"] - plot["v(outn)"]))
    return figures["hd2_dbc"], figures["hd3_dbc"]


def dbc(text):
    return f"{float(text):.3f}" if text not in (None, "") else ""


def linearity_tables(records, corners, command, doc):
    line_log = Log(records / "model" / "linearity.log")
    points = read_csv(records / "model_linearity" / "points.csv")
    found = {(row["corner"], int(row["iavg_ua"]), int(row["amplitude_ua_pp"])): row
             for row in points}

    # gain compression against 50 uA pp at the same average
    records_out = []
    for corner in corners:
        for iavg in CURRENTS_UA:
            reference = found.get((corner, iavg, REFERENCE_UA_PP))
            for amplitude in AMPLITUDES_UA_PP:
                row = found.get((corner, iavg, amplitude))
                record = {"amplitude_ua_pp": amplitude, "iavg_ua": iavg, "corner": corner,
                          "thd_dbc": "", "hd2_dbc": "", "hd3_dbc": "", "gain_compression_db": "",
                          "status": row["status"] if row else "not run: missing from the sweep"}
                if row and row["status"] == "run":
                    for name in ("thd_dbc", "hd2_dbc", "hd3_dbc"):
                        record[name] = dbc(row.get(name))
                    if reference and reference["status"] == "run":
                        ratio = float(row["zt_ohm"]) / float(reference["zt_ohm"])
                        record["gain_compression_db"] = f"{20 * math.log10(ratio):.4f}"
                    else:
                        record["status"] = "run, no 50 uA pp reference for the compression"
                records_out.append(record)

    fields = ["amplitude_ua_pp", "iavg_ua", "corner", "thd_dbc", "hd2_dbc", "hd3_dbc",
              "gain_compression_db", "status"]
    with open(doc / "model_linearity.csv", "w", newline="") as handle:
        handle.write("# " + header_line("", command).strip() + "\n")
        writer = csv.DictWriter(handle, fieldnames=fields, lineterminator="\n")
        writer.writeheader()
        writer.writerows(records_out)

    transistor = []
    logs = {name: Log(records / "model" / name) for name in {point[2] for point in TRANSISTOR_POINTS}}
    for corner in corners:
        for iavg, amplitude, log, bench, condition in TRANSISTOR_POINTS:
            figure = logs[log].figure(bench, corner, "thd_dbc", condition)
            model = found.get((corner, iavg, amplitude))
            record = {"corner": corner, "amplitude_ua_pp": amplitude, "iavg_ua": iavg,
                      "thd_dbc": dbc(figure), "hd2_dbc": "", "hd3_dbc": "",
                      "model_thd_dbc": "", "model_hd2_dbc": "", "model_hd3_dbc": "",
                      "difference_db": "", "source": "extracted core",
                      "status": "run" if figure else "failed: no figure in the log", "note": ""}
            if figure:
                try:
                    hd2, hd3 = transistor_harmonics(records, log, bench, corner, condition)
                    record["hd2_dbc"], record["hd3_dbc"] = f"{hd2:.3f}", f"{hd3:.3f}"
                except (rawfile.RawFileError, measure.MeasureError, KeyError) as error:
                    record["note"] = " ".join(f"no HD2 or HD3: {error}".split())
            if model and model["status"] == "run":
                for name in ("thd_dbc", "hd2_dbc", "hd3_dbc"):
                    record[f"model_{name}"] = dbc(model.get(name))
                if figure:
                    difference = float(model["thd_dbc"]) - float(figure)
                    record["difference_db"] = f"{difference:.2f}"
                    if abs(difference) > DISAGREE_DB:
                        note = (f"the model is {abs(difference):.1f} dB "
                                f"{'above' if difference > 0 else 'below'} the "
                                f"transistors, more than {DISAGREE_DB:g} dB")
                        record["note"] = "; ".join(filter(None, (record["note"], note)))
            transistor.append(record)
    with open(doc / "transistor_thd.csv", "w", newline="") as handle:
        handle.write("# " + header_line("", command).strip() + "\n")
        writer = csv.DictWriter(handle, fieldnames=["corner", "amplitude_ua_pp", "iavg_ua",
                                                    "thd_dbc", "hd2_dbc", "hd3_dbc",
                                                    "model_thd_dbc", "model_hd2_dbc",
                                                    "model_hd3_dbc", "difference_db",
                                                    "source", "status", "note"],
                                lineterminator="\n")
        writer.writeheader()
        writer.writerows(transistor)

    text = [header_line("..", command) + "\n\n",
            f"Made by ``{command}`` on commit {commit()}. ",
            runs_text([line_log] + [logs[name] for name in sorted(logs)])]
    by_point = {(row["corner"], row["iavg_ua"], row["amplitude_ua_pp"]): row
                for row in records_out}
    for title, name, digits in (("THD of the model at 100 MHz (dBc)", "thd_dbc", 1),
                                ("HD2 of the model at 100 MHz (dBc)", "hd2_dbc", 1),
                                ("HD3 of the model at 100 MHz (dBc)", "hd3_dbc", 1),
                                ("Gain compression of the model at 100 MHz against 50 uA pp "
                                 "at the same average (dB)", "gain_compression_db", 2)):
        cells = []
        for iavg in CURRENTS_UA[1:]:
            for amplitude in AMPLITUDES_UA_PP:
                if amplitude / 2 > iavg:
                    continue
                line = [iavg, amplitude]
                for corner in corners:
                    row = by_point[corner, iavg, amplitude]
                    if row[name]:
                        line.append(value(row[name], digits))
                    elif row["status"].startswith("failed"):
                        line.append("failed")
                    elif name == "gain_compression_db":
                        line.append("no reference")
                    else:
                        line.append("not printed")
                cells.append(line)
        text.append(title + "\n\n")
        text.append(table(["iavg (uA)", "Amplitude (uA pp)"] + corners, cells) + "\n")

    skipped = {}
    for row in records_out:
        if row["status"] == BELOW_ZERO:
            skipped.setdefault(row["iavg_ua"], set()).add(row["amplitude_ua_pp"])
    lines = [f"{iavg} uA: {', '.join(str(amplitude) for amplitude in sorted(amplitudes))} uA pp"
             for iavg, amplitudes in sorted(skipped.items())]
    text.append("Not run at any corner, because the trough would take the photocurrent below "
                "zero:\n\n" + literal(lines))
    text.append(failures_text(records_out, lambda row: (
        f"{row['corner']}, {row['iavg_ua']} uA, {row['amplitude_ua_pp']} uA pp")))
    cells = [[row["corner"], row["iavg_ua"], row["amplitude_ua_pp"],
              row["thd_dbc"] or "failed", row["model_thd_dbc"] or "failed",
              row["hd2_dbc"] or "none", row["model_hd2_dbc"] or "none",
              row["hd3_dbc"] or "none", row["model_hd3_dbc"] or "none", row["difference_db"],
              row["note"] if row["status"] == "run" else row["status"]]
             for row in transistor]
    text.append("THD, HD2 and HD3 at 100 MHz, transistors (extracted core) against the model, "
                "three points of the sweep at each corner\n\n")
    text.append(table(["Corner", "iavg (uA)", "Amplitude (uA pp)", "THD, transistors (dBc)",
                       "THD, model (dBc)", "HD2, transistors (dBc)", "HD2, model (dBc)",
                       "HD3, transistors (dBc)", "HD3, model (dBc)",
                       "THD, model - transistors (dB)", "Note"], cells))
    (doc / "model_linearity.rst").write_text("".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=["eye", "linearity", "tabulate"])
    parser.add_argument("--cards", type=Path, help="folder of the model cards, one per corner")
    parser.add_argument("--records", type=Path, help="build/records, for tabulate")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--command", default="make model-records")
    args = parser.parse_args(argv)

    if args.step == "tabulate":
        if args.records is None:
            parser.error("tabulate needs --records")
        args.out.mkdir(parents=True, exist_ok=True)
        try:
            eye_tables(args.records, args.corners, args.command, args.out)
            linearity_tables(args.records, args.corners, args.command, args.out)
        except RecordError as error:
            sys.exit(f"model_records: {error}")
        return 0
    if args.cards is None:
        parser.error(f"{args.step} needs --cards")
    done = eye(args.cards, args.corners, args.out) if args.step == "eye" else linearity(
        args.cards, args.corners, args.out)
    return 0 if done else 1


if __name__ == "__main__":
    sys.exit(main())
