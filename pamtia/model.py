"""Model bench: block runs at the corner, the model's parameters, model runs and the comparison."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from pamtia import fit, measure, pam4, rawfile

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "rx_frontend.osdi"
SOURCE = ROOT / "model" / "rx_frontend.va"
TOP = ROOT / "spice" / "rx_frontend.spice"
PATTERN = ROOT / "benches" / "pam4_o4.inc"

# bench constants, as in the row benches
PHOTODIODE = 150e-15
PEDESTAL = 30e-6
# Closes the offset loop's operating point in its block run only; the loop
# settles where the OTA balances, whatever this value.
PATH_DC = 2000.0
# the pattern of benches/pam4_o4.inc
EYE_ORDER = 4
THD_F0 = 100e6
FIT_SPAN = 1.5
# the bench's load on each output pin, outside the model's own c_out
OUTPUT_LOAD = 100e-15
# worst relative error of a block fit over its band, of a static curve and of
# the sink's current
FIT_LIMIT = 0.25
CURVE_LIMIT = 0.05
SINK_LIMIT = 0.05
# The distortion fit leans on 300 and 600 MHz, and its worst HD2 error there
# is held to DISTORTION_LIMIT_DB. Near 100 MHz the transistors' HD2 dips, where
# the TIA's and the post-amplifier's even terms cancel, and one zero cannot
# follow the dip, so the model reads high there.
HD_WEIGHTS = (0.2, 0.2, 1.0, 1.0)
DISTORTION_LIMIT_DB = 3.0
# The input's static law is fitted from the sweep's top down to where pd
# falls under INPUT_LOW, below which the clamp's junction to the substrate
# conducts and the sink has left saturation long before; it must hold the
# block within INPUT_LIMIT.
INPUT_LOW = 0.25
INPUT_LIMIT = 0.05
# The TIA's static curve is fitted to 500 uA each side, the widest swing of
# the linearity sweep (1 mA pp); at ss_hot the taps fold back past -450 uA,
# which a monotonic curve cannot follow.
STATIC_SPAN = 500e-6
# An OTA input difference under this share of the drive at the integrator's
# top means that an anti-windup holds it there.
WINDUP_SHARE = 0.1
# the TIA's distortion runs: 200 uA pp around 250 uA at these frequencies
HD_FREQUENCIES = (30e6, 100e6, 300e6, 600e6)
HD_AMPLITUDE = 100e-6
# the sink's noise is taken at these average photocurrents
NOISE_CURRENTS = (0.0, 250e-6, 500e-6)
# the step runs: 0 to 500 uA at 1 us, settled within 10 mV
STEP_AT = 1e-6
SETTLE_BAND = 10e-3
# the comparison runs beside the step: THD at 600 MHz and at 1 mA pp, noise
# under light, and the overload bench's burst
THD_600 = 600e6
THD_LARGE = 100e6

# post-amplifier inputs of the drawn core, cut from the taps for the block runs:
# 20 device fingers in the extraction, or the one postamp instance of the schematic
CUT_GATES = {"tap_m": "pa_inn", "tap_r": "pa_inp"}
CUT_DEVICES = 20
POSTAMP = "postamp"


class BenchError(RuntimeError):
    pass


# Netlists

def postamp_inputs(text):
    """The postamp subcircuit's input ports, checked to drive nothing but gates."""
    ports, inside = None, False
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", POSTAMP]:
            inside, ports = True, fields[4:6]
            continue
        if inside and fields[:1] == [".ends"]:
            break
        if inside and fields and fields[0][0] in "xX":
            for position, node in enumerate(fields[1:5], 1):
                if node in ports and (position != 2 or "nfet" not in line):
                    raise BenchError(f"{POSTAMP} input {node} reaches more than a gate: "
                                     f"{line.strip()}")
    if ports is None:
        raise BenchError(f"netlist has no {POSTAMP} subcircuit")
    return ports


def split_core(text, expected=None):
    """tia_core as tia_core_split, with the post-amplifier's gates on their own ports.

    The extraction is flat, so each input device's gate is cut; the schematic
    holds the post-amplifier as one instance, whose taps are cut at its ports.
    """
    expected = CUT_DEVICES if expected is None else expected
    lines, inside, found, cut, instances = [], False, False, 0, 0
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "tia_core"]:
            inside = found = True
            line = " ".join([".subckt", "tia_core_split"] + fields[2:]
                            + ["tap_m", "tap_r", "pa_inn", "pa_inp"])
        elif inside and fields[:1] == [".ends"]:
            inside = False
            line = ".ends tia_core_split"
        elif inside and fields and fields[0][0] in "xX" and POSTAMP in fields[1:]:
            if fields[3:5] != ["tap_r", "tap_m"]:
                raise BenchError(f"{POSTAMP} instance not on the taps: {line.strip()}")
            fields[3:5] = [CUT_GATES["tap_r"], CUT_GATES["tap_m"]]
            line = " ".join(fields)
            instances += 1
        elif (inside and len(fields) > 5 and fields[0][0] in "xX" and "nfet" in fields[5]
              and fields[2] in CUT_GATES):
            fields[2] = CUT_GATES[fields[2]]
            line = " ".join(fields)
            cut += 1
        lines.append(line)
    if not found:
        raise BenchError("netlist has no tia_core")
    if inside:
        raise BenchError("tia_core has no .ends")
    if instances:
        if instances != 1 or cut:
            raise BenchError(f"expected one {POSTAMP} instance and no input device in tia_core, "
                             f"found {instances} and {cut}")
        if postamp_inputs(text) != ["inp", "inn"]:
            raise BenchError(f"{POSTAMP} ports are not vdd vss inp inn")
    elif cut != expected:
        raise BenchError(f"expected {expected} post-amplifier input devices on the taps, found {cut}")
    return "\n".join(lines) + "\n"


def top_level(text):
    """The project's top level without its includes: the cells come from the netlist."""
    kept = [line for line in text.splitlines() if not line.lower().startswith(".include")]
    if not any(line.split()[:2] == [".subckt", "rx_frontend"] for line in kept if line.strip()):
        raise BenchError("top level has no rx_frontend")
    return "\n".join(kept) + "\n"


# Runs

def spice_number(value):
    return f"{value:.6g}"


def run_deck(folder, deck, params, outputs):
    """Copies a deck into the run folder, runs it, and checks its outputs."""
    shutil.copy(DECKS / deck, folder / deck)
    lines = [f".param {name}={spice_number(value)}" for name, value in params.items()]
    (folder / "params.inc").write_text("\n".join(lines) + "\n")
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    trouble = [line for line in text.splitlines()
               if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
               or "simulation(s) aborted" in line or "timestep too small" in line]
    if status != 0 or trouble:
        raise BenchError(f"{deck}: ngspice failed (exit {status}): {'; '.join(trouble[:3])}")
    for name in outputs:
        if not (folder / name).is_file():
            raise BenchError(f"{deck}: wrote no {name}")


def read_prints(path):
    """name = value lines of an ngspice print, by lowercase name."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*([\w().:,]+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise BenchError(f"{path}: cannot read {line.strip()!r}") from None
    return values


def need(values, names, source):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise BenchError(f"{source}: missing {', '.join(missing)}")
    return [values[name] for name in names]


def load(folder, name):
    try:
        return rawfile.load(folder / name)
    except rawfile.RawFileError as error:
        raise BenchError(str(error)) from None


def near(frequency, values, target):
    return values[int(np.argmin(np.abs(np.log(frequency / target))))]


def capacitance(frequency, admittance, target):
    return abs(float(np.imag(near(frequency, admittance, target)))) / (2 * np.pi * target)


# Block runs

def offset_loop(folder, tia_op, temperature):
    v_in, v_ref, v_outp, v_outn = tia_op
    params = {"v_in": v_in, "v_ref": v_ref, "v_cm": (v_outp + v_outn) / 2, "z_dc": PATH_DC,
              "iavg": 0.0}
    noise_files = [f"dcoc_noise_{round(current * 1e6)}.raw" for current in NOISE_CURRENTS]
    run_deck(folder, "dcoc.sp", params,
             ["dcoc_op.txt", "dcoc_ac.raw", "dcoc_drain.raw", "dcoc_input.raw", "dcoc_sink.raw",
              "dcoc_ceiling.raw"] + noise_files)
    op = read_prints(folder / "dcoc_op.txt")
    v_os, v_gate0, supply = need(op, ["v(d)", "v(xoff.gate)", "i(vdd)"], "dcoc_op.txt")

    loop = load(folder, "dcoc_ac.raw")
    frequency = np.real(loop["frequency"])
    gate = loop["v(xoff.gate)"] / loop["v(d)"]
    integrator = fit.fit_integrator(frequency, gate)

    drain = load(folder, "dcoc_drain.raw")
    frequency = np.real(drain["frequency"])
    c_sink = capacitance(frequency, drain["i(vsm)"], 1e9)
    c_pedestal = capacitance(frequency, drain["i(vrm)"], 1e9)

    inputs = load(folder, "dcoc_input.raw")
    frequency = np.real(inputs["frequency"])
    admittance = (inputs["i(vip)"] + inputs["i(vin)"]) / 2
    c_loop = capacitance(frequency, admittance, 1e9)
    g_loop = abs(float(np.real(near(frequency, admittance, 1e8))))

    # the sink's current against its gate, where the loop holds it, and the
    # OTA's rails, where it has run out on either side
    sweep = load(folder, "dcoc_sink.raw")
    light = np.real(sweep[sweep.names[0]])
    gate_sweep = np.real(sweep["v(xoff.gate)"])
    sink_sweep = np.real(sweep["i(vsm)"])
    pedestal_sweep = np.real(sweep["i(vrm)"])
    held = np.abs(sink_sweep - pedestal_sweep - light) < 1e-6
    if np.all(held):
        raise BenchError("dcoc sink sweep: the loop never ran out, so the sweep shows no ceiling")
    if np.count_nonzero(held) < 20:
        raise BenchError("dcoc sink sweep: the loop holds fewer than 20 points")
    # where int reaches past the sink's ceiling, against the output's
    # difference that drives it there, and the OTA's input difference, which
    # winds up unless an anti-windup holds it
    ota = np.real(sweep["v(ota)"])
    past = ~held & (light > 0)
    if np.count_nonzero(past) < 2:
        raise BenchError("dcoc sink sweep: fewer than 2 points past the ceiling")
    order = np.argsort(np.real(sweep["v(d)"])[past])
    reach = {"drive": np.real(sweep["v(d)"])[past][order], "ota": ota[past][order],
             "input": np.real(sweep["v(xoff.inp_i)"] - sweep["v(xoff.inn_i)"])[past][order],
             "bottom": float(np.min(ota))}

    # and against its drain, with the loop run out
    ceiling = load(folder, "dcoc_ceiling.raw")
    drain = np.real(ceiling[ceiling.names[0]])
    gate_ceiling = np.real(ceiling["v(xoff.gate)"])
    sink = fit.fit_sink(np.concatenate((gate_sweep[held], gate_ceiling)),
                        np.concatenate((sink_sweep[held], np.real(ceiling["i(vsm)"]))),
                        temperature,
                        np.concatenate((np.ones(np.count_nonzero(held)), drain / v_in)))

    # the sink's noise under light, each at its transconductance there
    densities, transconductances = [], []
    for current, name in zip(NOISE_CURRENTS, noise_files):
        noise = load(folder, name)
        densities.append(np.real(noise["onoise_spectrum"]))
        at = float(np.interp(current, light[held], gate_sweep[held]))
        transconductances.append(fit.sink_transconductance(at, sink, temperature))
    sink_noise = fit.fit_sink_noise(np.real(noise["frequency"]), densities, transconductances,
                                    temperature)
    return {
        "v_os": v_os, "v_gate0": v_gate0, "i_loop": -supply, "c_sink": c_sink,
        "c_pedestal": c_pedestal, "c_loop": c_loop, "r_loop": 1 / max(g_loop, 1e-12),
        "integrator": integrator, "sink": sink, "reach": reach, "sink_noise": sink_noise,
        "ceiling_ua": float(np.max(sink_sweep)) * 1e6,
    }


def tia_block(folder, loop):
    params = {"pedestal": PEDESTAL}
    if loop is None:
        params.update(c_sink=1e-18, c_pedestal=1e-18, c_loop=1e-18, r_loop=1e12)
    else:
        params.update(c_sink=loop["c_sink"], c_pedestal=loop["c_pedestal"],
                      c_loop=loop["c_loop"], r_loop=loop["r_loop"])
    run_deck(folder, "tia.sp", params,
             ["tia_op.txt", "tia_noise.raw", "tia_ac.raw", "tia_zout.raw", "tia_dc.raw",
              "tia_input.raw"])
    op = read_prints(folder / "tia_op.txt")
    names = ["v(in)", "v(ref)", "v(outp)", "v(outn)", "v(tap_m)", "v(tap_r)", "i(vdd)"]
    values = dict(zip(names, need(op, names, "tia_op.txt")))
    if loop is None:
        return values

    ac = load(folder, "tia_ac.raw")
    frequency = np.real(ac["frequency"])
    current = ac["i(vin)"]
    zin = ac["v(in)"] / current
    zcore = (ac["v(tap_r)"] - ac["v(tap_m)"]) / current

    zout = load(folder, "tia_zout.raw")
    r_source = abs(float(np.real(near(np.real(zout["frequency"]),
                                      zout["v(tap_m)"] - zout["v(tap_r)"], 1e8)))) / 2

    static = load(folder, "tia_dc.raw")
    sweep = np.real(static[static.names[0]])
    taps = np.real(static["v(tap_r)"] - static["v(tap_m)"])

    # the input's voltage over the whole range of overload, down to INPUT_LOW
    wide = load(folder, "tia_input.raw")
    current = np.real(wide[wide.names[0]])
    voltage = np.real(wide["v(in)"])
    under = current[(voltage < INPUT_LOW) & (current < 0)]
    kept = current > np.max(under) if len(under) else np.ones(len(current), bool)

    # the output's harmonics under light, against frequency
    hd_files = [f"tia_hd_{round(f / 1e6)}.raw" for f in HD_FREQUENCIES]
    run_deck(folder, "tia_hd.sp", params, hd_files)
    harmonics = []
    for f, name in zip(HD_FREQUENCIES, hd_files):
        run = load(folder, name)
        time = np.real(run["time"])
        signal = np.real(run["v(outp)"] - run["v(outn)"])
        harmonics.append([measure.harmonic_dbc(time, signal, f, order) for order in (2, 3)])

    noise = load(folder, "tia_noise.raw")
    return {
        "op": values, "frequency": frequency, "zin": zin, "zcore": zcore,
        "r_source": r_source, "static": (sweep, taps), "harmonics": np.array(harmonics),
        "input_static": (current[kept], voltage[kept]),
        "noise": (np.real(noise["frequency"]), np.real(noise["inoise_spectrum"])),
    }


def postamp_block(folder, tia, loop):
    op = tia["op"]
    params = {"pedestal": PEDESTAL, "tap_m": op["v(tap_m)"], "tap_r": op["v(tap_r)"],
              "r_source": tia["r_source"], "c_loop": loop["c_loop"], "r_loop": loop["r_loop"]}
    run_deck(folder, "postamp.sp", params, ["postamp_op.txt", "postamp_ac.raw", "postamp_dc.raw"])
    ac = load(folder, "postamp_ac.raw")
    gain = (ac["v(outp)"] - ac["v(outn)"]) / (ac["v(pa_inp)"] - ac["v(pa_inn)"])
    static = load(folder, "postamp_dc.raw")
    drive = np.real(static["v(pa_inp)"] - static["v(pa_inn)"])
    output = np.real(static["v(outp)"] - static["v(outn)"])
    return {"frequency": np.real(ac["frequency"]), "gain": gain, "static": (drive, output)}


def coil_block(folder):
    run_deck(folder, "coil.sp", {}, ["coil_ac.raw"])
    ac = load(folder, "coil_ac.raw")
    frequency = np.real(ac["frequency"])
    # the damper alone: a resistor, read where its wire load is far off
    return {"coil": fit.fit_coil(frequency, ac["v(lp)"]),
            "coil_tia": fit.fit_coil(frequency, ac["v(lm)"]),
            "r_damp": float(np.real(ac["v(ld)"][0]))}


# The model's parameters

def checked(name, result, limit=FIT_LIMIT):
    if result["worst"] > limit:
        raise BenchError(f"{name} fit misses its block by {100 * result['worst']:.1f} % "
                         f"(at most {100 * limit:g} %)")
    return result


def curve_of(fitted):
    values = [fitted[name] for name in ("a0", "k2", "x_bend", "v_hi", "v_lo", "m")]
    return lambda x: fit.static_curve(x, *values)


def parameters(tia, postamp, coil, loop):
    """Fits every block and returns the model card's values, each fit's error and the stages."""
    frequency = tia["frequency"]
    photodiode = 1 / (2j * np.pi * frequency * PHOTODIODE)
    share = photodiode / (photodiode + tia["zin"])
    gain = np.interp(frequency, postamp["frequency"], postamp["gain"])
    band = measure.ac_figures(frequency, share * tia["zcore"] * gain)["bw_mhz"] * 1e6
    # fits span 1.5 times the blocks' combined bandwidth, where the response is judged
    high = min(FIT_SPAN * band, 10e9)

    source = checked("input", fit.fit_input(frequency, tia["zin"], high=high))
    op = tia["op"]
    clamp = checked("input static", fit.fit_input_static(*tia["input_static"], op["v(in)"],
                                                        source["r_in"]), INPUT_LIMIT)
    stage = checked("tia", fit.fit_tia(frequency, tia["zcore"], high=high))
    post_coil = checked("coil", coil["coil"])
    amplifier = checked("postamp", fit.fit_postamp(
        postamp["frequency"], postamp["gain"], post_coil["r_coil"], post_coil["l_coil"],
        post_coil["c_coil"], post_coil["r_shunt"], coil["r_damp"], high=high))
    integrator = checked("integrator", loop["integrator"])
    sink = checked("sink", loop["sink"], SINK_LIMIT)

    # static curves over the whole sweep, to 1 mA pp and past the tail's limit
    tia_curve = checked("TIA static", fit.fit_static_curve(*tia["static"], STATIC_SPAN),
                        CURVE_LIMIT)
    post_curve = checked("post-amplifier static", fit.fit_static_curve(*postamp["static"]),
                         CURVE_LIMIT)

    # the TIA's distortion against frequency, over the static curves'
    def chain(x):
        return curve_of(post_curve)(curve_of(tia_curve)(x))

    static_hd2, _ = fit.harmonics_db(chain, HD_AMPLITUDE)

    # The integrator's top: where int sits in the offset loop's run with the
    # output's difference at its clip, as overload drives it. An anti-windup
    # holds the OTA's inputs together there; without one they wind up to the
    # whole drive.
    reach = loop["reach"]
    clipped = float(chain(1.0))
    top = float(np.interp(clipped, reach["drive"], reach["ota"]))
    wound = float(np.interp(clipped, reach["drive"], reach["input"]))
    anti_windup = 1.0 if abs(wound) < WINDUP_SHARE * abs(clipped) else 0.0

    rise = fit.fit_distortion(HD_FREQUENCIES, tia["harmonics"][:, 0], static_hd2, tia_curve["k2"],
                              post_curve["k2"] * tia_curve["a0"], HD_WEIGHTS)
    if rise["worst_db"] > DISTORTION_LIMIT_DB:
        raise BenchError(f"distortion fit misses the output's HD2 by {rise['worst_db']:.1f} dB "
                         f"(at most {DISTORTION_LIMIT_DB:g} dB)")

    # the TIA's own noise; the sinks' noise comes in the model with their current
    noise = fit.fit_noise(*tia["noise"])
    sink_noise = loop["sink_noise"]

    c_out = amplifier["c_out"] - OUTPUT_LOAD
    if c_out <= 0:
        raise BenchError(f"output node holds {amplifier['c_out'] * 1e15:.1f} fF, less than "
                         f"the {OUTPUT_LOAD * 1e15:g} fF load that the bench put on it")
    coil_dc = 1 / (1 / post_coil["r_coil"] + 1 / coil["r_damp"])
    series = amplifier["r_load"] + coil_dc
    dc_load = series * amplifier["r_pair"] / (series + amplifier["r_pair"])
    card = {
        "v_in": op["v(in)"], "c_in": source["c_in"], "r_in": source["r_in"],
        "l_in": source["l_in"], "c_dummy": PHOTODIODE,
        **{name: clamp[name] for name in fit.INPUT_STATIC},
        "in_white": noise["in_white"], "en": noise["en_c"] / (source["c_in"] + PHOTODIODE),
        "z_tia": stage["k"], "f_tia": stage["f0"], "q_tia": stage["q"], "fz_tia": stage["fz"],
        "fp_tia": stage["fp"],
        "i_bend_tia": tia_curve["x_bend"], "k2_tia": tia_curve["k2"],
        "f_hd": rise["f_hd"], "f_hd_top": rise["f_hd_top"],
        "v_hi_tia": tia_curve["v_hi"], "v_lo_tia": tia_curve["v_lo"], "m_tia": tia_curve["m"],
        "gm": amplifier["gm"], "f_gm": amplifier["f_gm"],
        "v_bend_pa": post_curve["x_bend"], "k2_pa": post_curve["k2"],
        "i_hi": post_curve["v_hi"] / (2 * dc_load), "i_lo": post_curve["v_lo"] / (2 * dc_load),
        "m_pa": post_curve["m"],
        "r_load": amplifier["r_load"], "c_out": c_out, "r_pair": amplifier["r_pair"],
        "r_coil": post_coil["r_coil"], "l_coil": post_coil["l_coil"],
        "c_coil": post_coil["c_coil"], "r_shunt": post_coil["r_shunt"], "r_damp": coil["r_damp"],
        "f_int": integrator["f_int"], "a_int": integrator["a_int"],
        "loop_sign": integrator["sign"], "f_gate": integrator["f_gate"],
        "v_gate0": loop["v_gate0"], "v_rail_lo": reach["bottom"], "v_rail_hi": top,
        "anti_windup": anti_windup,
        "vth_s": sink["vth"], "beta_s": sink["beta"], "r_s": sink["r_s"], "n_s": sink["n"],
        "i_top_s": sink["i_top"], "m_top_s": sink["m_top"], "v_os": loop["v_os"],
        "in_sink0": sink_noise["in_sink0"], "gamma_s": sink_noise["gamma_s"],
        "k_gate": sink_noise["k_gate"], "a_gate": sink_noise["a_gate"],
        "v_cm": (op["v(outp)"] + op["v(outn)"]) / 2, "i_dd": -op["i(vdd)"] + loop["i_loop"],
    }
    for name, value in card.items():
        if not math.isfinite(value):
            raise BenchError(f"model parameter {name} is not a number")
    fits = {"input": source["worst"], "tia": stage["worst"], "postamp": amplifier["worst"],
            "coil": post_coil["worst"], "integrator": integrator["worst"], "sink": sink["worst"],
            "tia_static": tia_curve["worst"], "postamp_static": post_curve["worst"],
            "sink_noise": sink_noise["worst"]}
    stages = {
        "tia_bw_mhz": stage_bandwidth(frequency, share * tia["zcore"]),
        "postamp_bw_mhz": stage_bandwidth(postamp["frequency"], postamp["gain"]),
        "blocks_bw_mhz": band / 1e6,
        "hd_fit_db": rise["worst_db"],
        "input_static_fit_mv": clamp["worst"] * 1e3,
        "output_clip_v": clipped,
        "ota_input_wound_mv": wound * 1e3,
        "sink_ceiling_ua": loop["ceiling_ua"],
    }
    return card, fits, stages


def stage_bandwidth(frequency, response):
    return measure.ac_figures(frequency, response)["bw_mhz"]


def model_card(card, vdd, temperature):
    """The card at its corner's supply and temperature; it sets both in the deck that reads it."""
    celsius = spice_number(temperature - 273.15)
    lines = [f"* holds for vdd = {spice_number(vdd)} V at {celsius} C",
             f".param vdd={spice_number(vdd)}", f".temp {celsius}", ".model rx_model rx_frontend"]
    lines += [f"+ {name}={spice_number(value)}" for name, value in card.items()]
    return "\n".join(lines) + "\n"


# Runs on the model and on the transistors, with the same stimulus

def differential(run):
    return np.real(run["time"]), np.real(run["v(outp)"] - run["v(outn)"])


def compared_runs(folder, prefix):
    """The figures of one set of runs: prefix "model" for the model, "front" for the transistors."""
    figures = {}
    if prefix == "model":
        run_deck(folder, "model_ac.sp", {}, ["model_ac.raw"])
        ac = load(folder, "model_ac.raw")
        figures.update(measure.ac_figures(np.real(ac["frequency"]), ac["v(outp)"] - ac["v(outn)"]))

        run_deck(folder, "model_noise.sp", {}, ["model_noise.raw"])
        noise = load(folder, "model_noise.raw")
        figures["noise_na"] = fit.integrated_noise(np.real(noise["frequency"]),
                                                   np.real(noise["inoise_spectrum"])) * 1e9

        run_deck(folder, "model_thd.sp", {}, ["model_thd.raw"])
        figures["thd_dbc"] = measure.thd_dbc(*differential(load(folder, "model_thd.raw")), THD_F0)

        run_deck(folder, "model_eye.sp", {}, ["model_eye.raw"])
        eye = load(folder, "model_eye.raw")
        figures.update(measure.eye_figures(*differential(eye), pam4.debruijn(EYE_ORDER)))
    else:
        run_deck(folder, "front.sp", {"iavg": 0.0}, ["front_ac.raw"])
        ac = load(folder, "front_ac.raw")
        figures.update(measure.ac_figures(np.real(ac["frequency"]), ac["v(outp)"] - ac["v(outn)"]))

    run_deck(folder, f"{prefix}_step.sp", {}, [f"{prefix}_step.raw"])
    # the model's run is five times the transistors' longest settling; an
    # unsettled model gives that length, which its row then misses
    figures.update(settling(*differential(load(folder, f"{prefix}_step.raw")), prefix,
                            bounded=prefix == "model"))

    run_deck(folder, f"{prefix}_thd_600.sp", {}, [f"{prefix}_thd_600.raw"])
    figures["thd_600_dbc"] = measure.thd_dbc(*differential(load(folder, f"{prefix}_thd_600.raw")),
                                             THD_600)
    run_deck(folder, f"{prefix}_thd_large.sp", {}, [f"{prefix}_thd_large.raw"])
    large = differential(load(folder, f"{prefix}_thd_large.raw"))
    figures["thd_large_dbc"] = measure.thd_dbc(*large, THD_LARGE)

    run_deck(folder, f"{prefix}_noise_light.sp", {}, [f"{prefix}_noise_light.raw"])
    noise = load(folder, f"{prefix}_noise_light.raw")
    figures["noise_light_na"] = fit.integrated_noise(np.real(noise["frequency"]),
                                                     np.real(noise["inoise_spectrum"])) * 1e9

    # the overload bench's burst, measured as the bench's own run is
    run_deck(folder, f"{prefix}_overload.sp", {}, [f"{prefix}_overload.raw"])
    burst = load(folder, f"{prefix}_overload.raw")
    overload = measure.overload_figures(*differential(burst), np.real(burst["v(pd)"]),
                                        np.real(burst["v(light)"]))
    figures.update(pd_peak_v=overload["pd_peak_v"], recover_us=overload["recover_us"])
    return figures


def settling(time, signal, name, bounded=False):
    """Time from the step until the output stays within SETTLE_BAND of its level before it.

    A run that ends unsettled stops the bench, unless bounded: then the figure
    is the run's length after the step, a lower bound, and settled reads 0.
    """
    if len(time) == 0 or time[-1] < STEP_AT + 5e-6:
        raise BenchError(f"{name} step run is too short")
    figures = measure.step_settling(time, signal, STEP_AT, SETTLE_BAND, 1e-6)
    if not figures["settled"] and not bounded:
        raise BenchError(f"{name} step run: the offset loop has not settled "
                         f"{figures['settle_us']:g} us after a 500 uA step "
                         f"({figures['offset_end_mv']:.0f} mV off)")
    return {"step_settle_us": figures["settle_us"], "step_offset_mv": figures["offset_end_mv"],
            "step_settled": figures["settled"]}


# Bench

def corner_temperature(header, celsius=None):
    """The corner's temperature in kelvin: SIGNOFF_TEMP where given, which the header must hold."""
    found = re.findall(r"^\.temp\s+(\S+)", header.read_text(), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise BenchError(f"{header}: expected one .temp line, found {len(found)}")
    if celsius is not None and abs(float(celsius) - float(found[0])) > 1e-9:
        raise BenchError(f"the corner's temperature {celsius} C is not the header's {found[0]} C")
    return float(found[0]) + 273.15


def prepare(folder, header, netlist, osdi):
    if not osdi.is_file():
        raise BenchError(f"{osdi} is missing; run make build")
    if SOURCE.is_file() and osdi.stat().st_mtime < SOURCE.stat().st_mtime:
        raise BenchError(f"{osdi} is older than {SOURCE}; run make build")
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    if header.resolve() != (folder / "header.spice").resolve():
        shutil.copy(header, folder / "header.spice")
    cells = netlist.read_text()
    if netlist.resolve() != (folder / "cells.spice").resolve():
        (folder / "cells.spice").write_text(cells)
    (folder / "split.spice").write_text(split_core(cells))
    (folder / "top.spice").write_text(top_level(TOP.read_text()))
    shutil.copy(osdi, folder / "rx_frontend.osdi")
    shutil.copy(PATTERN, folder / PATTERN.name)


def bench(folder, header, netlist, vdd, osdi=OSDI, celsius=None):
    prepare(folder, header, netlist, osdi)
    temperature = corner_temperature(header, celsius)
    first = tia_block(folder, None)
    loop = offset_loop(folder, [first[name] for name in ("v(in)", "v(ref)", "v(outp)", "v(outn)")],
                       temperature)
    tia = tia_block(folder, loop)
    postamp = postamp_block(folder, tia, loop)
    coil = coil_block(folder)
    card, fits, stages = parameters(tia, postamp, coil, loop)
    (folder / "model.inc").write_text(model_card(card, vdd, temperature))

    model = compared_runs(folder, "model")
    real = compared_runs(folder, "front")

    def relative(name):
        if real[name] <= 0:
            raise BenchError(f"the transistors' {name} is {real[name]:g}, no reference")
        return abs(model[name] / real[name] - 1) * 100

    figures = [
        ("bw_error_pct", relative("bw_mhz")),
        ("rlm", model["rlm"]),
        ("model_bw_mhz", model["bw_mhz"]),
        ("transistor_bw_mhz", real["bw_mhz"]),
        ("model_zt_dbohm", model["zt_dbohm"]),
        ("transistor_zt_dbohm", real["zt_dbohm"]),
        ("model_peaking_db", model["peaking_db"]),
        ("transistor_peaking_db", real["peaking_db"]),
        ("model_noise_na", model["noise_na"]),
        ("model_thd_dbc", model["thd_dbc"]),
        ("model_eye_ratio", model["eye_ratio"]),
        ("zt_error_db", abs(model["zt_dbohm"] - real["zt_dbohm"])),
        ("peaking_error_db", abs(model["peaking_db"] - real["peaking_db"])),
        ("model_rise_db", model["rise_db"]),
        ("step_error_pct", relative("step_settle_us")),
        ("model_step_settle_us", model["step_settle_us"]),
        ("transistor_step_settle_us", real["step_settle_us"]),
        ("model_step_settled", model["step_settled"]),
        ("model_step_offset_mv", model["step_offset_mv"]),
        ("transistor_step_offset_mv", real["step_offset_mv"]),
        ("thd_600_error_db", abs(model["thd_600_dbc"] - real["thd_600_dbc"])),
        ("model_thd_600_dbc", model["thd_600_dbc"]),
        ("transistor_thd_600_dbc", real["thd_600_dbc"]),
        ("thd_large_error_db", abs(model["thd_large_dbc"] - real["thd_large_dbc"])),
        ("model_thd_large_dbc", model["thd_large_dbc"]),
        ("transistor_thd_large_dbc", real["thd_large_dbc"]),
        ("noise_light_error_pct", relative("noise_light_na")),
        ("model_noise_light_na", model["noise_light_na"]),
        ("transistor_noise_light_na", real["noise_light_na"]),
        ("recover_error_pct", relative("recover_us")),
        ("model_recover_us", model["recover_us"]),
        ("transistor_recover_us", real["recover_us"]),
        ("model_pd_peak_v", model["pd_peak_v"]),
        ("transistor_pd_peak_v", real["pd_peak_v"]),
    ]
    figures += list(stages.items())
    figures += [(f"fit_{name}_pct", worst * 100) for name, worst in fits.items()]
    return figures, card


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pamtia.model")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"),
                        help="the corner's temperature in C; the header's .temp if not given")
    parser.add_argument("--osdi", default=str(OSDI))
    args = parser.parse_args(argv)

    if not (args.dir and args.header and args.netlist and args.vdd):
        print("model: error: set SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD "
              "or pass --dir, --header, --netlist and --vdd", file=sys.stderr)
        return 2
    try:
        figures, card = bench(Path(args.dir), Path(args.header), Path(args.netlist), args.vdd,
                              Path(args.osdi), args.temp)
    except (BenchError, fit.FitError, measure.MeasureError, rawfile.RawFileError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return measure.print_figures("model", figures)


if __name__ == "__main__":
    sys.exit(main())
