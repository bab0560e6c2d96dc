"""Tabulate the model cards of a model bench run, one column a corner, as reStructuredText."""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]

# parameter, unit shown, scale into that unit, what it is
ROWS = [
    ("v_in", "V", 1, "input level"),
    ("c_in", "fF", 1e15, "capacitance at pd, photodiode aside"),
    ("r_in", "ohm", 1, "input resistance of the loop"),
    ("l_in", "nH", 1e9, "input inductance of the loop"),
    ("c_dummy", "fF", 1e15, "dummy's input capacitance, returned to pdr"),
    ("v_floor", "V", 1, "input with the TIA's output at its floor, before Rf's drop"),
    ("v_ceiling", "V", 1, "input with the TIA's output at its ceiling, before Rf's drop"),
    ("r_f", "ohm", 1, "feedback resistance, past the TIA's output range"),
    ("i_clamp", "uA", 1e6, "input current where the clamp takes over from Rf"),
    ("r_clamp", "ohm", 1, "input's slope with the clamp on"),
    ("i_turn", "uA", 1e6, "width of the clamp's turn on"),
    ("v_turn", "mV", 1e3, "width of the input's turn into the floor and ceiling"),
    ("in_white", "pA/rtHz", 1e12, "TIA's white input noise current"),
    ("en", "nV/rtHz", 1e9, "TIA's voltage noise, on c_in + c_pd"),
    ("z_tia", "ohm", 1, "TIA, input current to the tap difference"),
    ("f_tia", "MHz", 1e-6, "TIA pole pair"),
    ("q_tia", "", 1, "TIA pole pair's Q"),
    ("fz_tia", "MHz", 1e-6, "TIA zero"),
    ("fp_tia", "MHz", 1e-6, "TIA real pole"),
    ("i_bend_tia", "uA", 1e6, "TIA's tanh bend"),
    ("k2_tia", "1/A", 1, "TIA's even-order term"),
    ("f_hd", "MHz", 1e-6, "TIA distortion's rise, zero"),
    ("f_hd_top", "MHz", 1e-6, "TIA distortion's rise, pole"),
    ("v_hi_tia", "V", 1, "TIA swing's clip, above"),
    ("v_lo_tia", "V", 1, "TIA swing's clip, below"),
    ("m_tia", "", 1, "TIA clip's sharpness"),
    ("gm", "mS", 1e3, "post-amplifier transconductance"),
    ("f_gm", "MHz", 1e-6, "post-amplifier pair's pole"),
    ("v_bend_pa", "V", 1, "post-amplifier's tanh bend"),
    ("k2_pa", "1/V", 1, "post-amplifier's even-order term"),
    ("i_hi", "uA", 1e6, "post-amplifier drive's clip, above"),
    ("i_lo", "uA", 1e6, "post-amplifier drive's clip, below"),
    ("m_pa", "", 1, "post-amplifier clip's sharpness"),
    ("r_load", "ohm", 1, "post-amplifier load resistance"),
    ("c_out", "fF", 1e15, "capacitance of each output, its load aside"),
    ("r_pair", "ohm", 1, "post-amplifier output resistance"),
    ("r_coil", "ohm", 1, "post-amplifier coil resistance"),
    ("l_coil", "nH", 1e9, "post-amplifier coil inductance"),
    ("c_coil", "fF", 1e15, "post-amplifier coil capacitance"),
    ("r_shunt", "ohm", 1, "loss in series with the coil capacitance"),
    ("r_damp", "ohm", 1, "damper across the post-amplifier coil"),
    ("f_int", "kHz", 1e-3, "integrator's unity gain"),
    ("a_int", "", 1, "integrator's DC gain"),
    ("loop_sign", "", 1, "integrator's sign, the circuit's"),
    ("f_gate", "MHz", 1e-6, "gate filter"),
    ("v_gate0", "V", 1, "sink's gate with no light"),
    ("v_rail_lo", "V", 1, "OTA's output rail, below"),
    ("v_rail_hi", "V", 1, "OTA's output rail, above, or the anti-windup's limit"),
    ("anti_windup", "", 1, "1 where an anti-windup sets the top, holding the OTA's inputs"),
    ("vth_s", "V", 1, "sink's threshold"),
    ("beta_s", "mA/V²", 1e3, "sink's square-law factor"),
    ("r_s", "ohm", 1, "sink's source resistance"),
    ("n_s", "", 1, "sink's slope factor"),
    ("i_top_s", "uA", 1e6, "sink's ceiling"),
    ("m_top_s", "", 1, "sink ceiling's sharpness"),
    ("v_os", "mV", 1e3, "residual output offset, no mismatch"),
    ("in_sink0", "pA/rtHz", 1e12, "sinks' white noise floor"),
    ("gamma_s", "", 1, "sink's channel noise factor"),
    ("k_gate", "A²/V²·Hz^a", 1, "sink gate's noise, OTA and filter"),
    ("a_gate", "", 1, "sink gate noise's slope"),
    ("v_cm", "V", 1, "output common mode"),
    ("i_dd", "mA", 1e3, "supply current"),
]


def read_card(path):
    """The card's parameters and, under "temp", the temperature that it sets."""
    values, temperatures = {}, []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\+\s*(\w+)=(\S+)$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
        match = re.match(r"\.temp\s+(\S+)$", line.strip(), re.IGNORECASE)
        if match:
            temperatures.append(float(match.group(1)))
    if len(temperatures) != 1:
        raise ValueError(f"{path}: expected one .temp line, found {len(temperatures)}")
    missing = [name for name, *_ in ROWS if name not in values]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    # a parameter that the table does not know would drop out of the datasheet
    unknown = [name for name in values if name not in {row[0] for row in ROWS}]
    if unknown:
        raise ValueError(f"{path}: no row for {', '.join(unknown)}")
    values["temp"] = temperatures[0]
    return values


def table(cards, source):
    header = ["Parameter", "Unit"] + list(cards) + ["Meaning"]
    rows = [["temp", "C"] + [f"{cards[corner]['temp']:g}" for corner in cards]
            + ["temperature that the card holds for and sets"]]
    for name, unit, scale, meaning in ROWS:
        cells = []
        for corner in cards:
            value = cards[corner][name] * scale
            # a pole or zero fitted at its bound lies beyond the band
            if unit == "MHz" and value >= 1e5:
                cells.append("beyond 100 GHz")
            else:
                cells.append(f"{value:.4g}")
        rows.append([name, unit] + cells + [meaning])
    widths = [max(len(row[k]) for row in [header] + rows) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [f".. Generated by benches/records/model_cards.py from {source}; do not edit.", "",
             rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(),
             rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
              for row in rows]
    lines += [rule, ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/records/model_cards.py")
    parser.add_argument("folder", type=Path, help="spec/model folder of a signoff run")
    parser.add_argument("--source", required=True, help="the run, for the table's first line")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--cards", type=Path, help="folder for a copy of each corner's card")
    args = parser.parse_args(argv)
    try:
        cards = {corner: read_card(args.folder / corner / "model.inc") for corner in CORNERS}
    except (OSError, ValueError) as error:
        print(f"model_cards: error: {error}", file=sys.stderr)
        return 1
    args.out.write_text(table(cards, args.source))
    if args.cards:
        args.cards.mkdir(parents=True, exist_ok=True)
        for corner in CORNERS:
            text = (args.folder / corner / "model.inc").read_text()
            (args.cards / f"rx_model_{corner}.inc").write_text(
                f"* Generated by benches/records/model_cards.py from {args.source}; the model card "
                f"at {corner}, for {cards[corner]['temp']:g} C, which its .temp line sets; "
                f"do not edit.\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
