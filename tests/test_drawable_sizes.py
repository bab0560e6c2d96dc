"""The blocks that are not drawn yet hold only sizes that the kit's generators draw.

Every capacitor of dcoc, ota and bias is a MIM unit of at most 30 by 30 um,
every resistor a res_high_po generator cell (0.35, 0.69, 1.41, 2.85 or
5.73 um wide), R_int at 0.69 um, no res_xhigh_po, and no ideal R or C but the
wire-load estimates (named Cw_).
"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["spice/dcoc.spice", "spice/ota.spice", "spice/bias.spice"]
MIM = re.compile(r"sky130_fd_pr__cap_mim_m[34]_[12]$", re.I)
GENERATOR_RES = re.compile(r"sky130_fd_pr__res_high_po_(0p35|0p69|1p41|2p85|5p73)$", re.I)
MIM_UNIT_UM = 30.0


def device_lines(text):
    """Instance lines with continuation lines joined, comments and dot lines left out."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif not line.startswith("."):
            lines.append(line.strip())
    return lines


def params(words):
    return {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}


def problems(text):
    """Each device of a netlist that the generators cannot draw as simulated."""
    found = []
    for line in device_lines(text):
        words = line.split()
        name = words[0]
        kind = name[0].upper()
        if kind == "C" and name.lower().startswith("cw_"):
            continue
        if kind in "RC":
            found.append(f"{name}: an ideal {'resistor' if kind == 'R' else 'capacitor'}")
            continue
        if kind != "X":
            continue
        model = next((word for word in words[1:] if "=" not in word and word.startswith("sky130_")), None)
        if model is None:
            continue
        if "xhigh_po" in model.lower():
            found.append(f"{name}: res_xhigh_po")
        elif "res_" in model.lower() and not GENERATOR_RES.match(model):
            found.append(f"{name}: {model} is not a generator width")
        elif MIM.match(model):
            values = params(words)
            for key in ("w", "l"):
                if float(values[key]) > MIM_UNIT_UM:
                    found.append(f"{name}: {key}={values[key]} past the {MIM_UNIT_UM:g} um unit")
    return found


def test_blocks_hold_only_drawable_sizes():
    for block in BLOCKS:
        assert problems((ROOT / block).read_text()) == [], block


def test_r_int_at_069_um():
    lines = device_lines((ROOT / "spice/dcoc.spice").read_text())
    r_int = [line.split() for line in lines if re.match(r"XR(ip|in)\d", line)]
    assert len(r_int) == 8
    assert {words[4].lower() for words in r_int} == {"sky130_fd_pr__res_high_po_0p69"}


def test_case_with_undrawable_devices():
    found = problems((ROOT / "tests/cases/undrawable_block.spice").read_text())
    assert found == [
        "XC1: w=40 past the 30 um unit",
        "XR1: sky130_fd_pr__res_high_po is not a generator width",
        "XR2: res_xhigh_po",
        "R1: an ideal resistor",
    ]
