"""Peaking coil generator: planar spiral on met5, its pi model and spice/coil.spice.

The element values follow the planar-spiral physical model (Yue and Wong; the See
thesis, "Synthesis and Modeling of RF Integrated Planar Spiral Inductor", chapter 3).
The series resistance is the skin-effect branch of Kamgaing et al., "Modeling of
Frequency Dependent Losses in Two-port and Three-port Inductors on Silicon", II.A.
"""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np
import skrf
from scipy.optimize import brentq

MU0 = 4e-7 * math.pi
EPSILON0 = 8.8541878128e-12

# Metal sheet resistance (ohm/sq) and temperature coefficients, nominal corner.
# Sheet values are sw_sky130_fd_pr__res_generic_m5_rs and _m4_rs of
# combined/continuous/parameters_res_nom.spice; tc1 and tc2 are those of the
# res_generic_m5 and res_generic_m4 models in models_resistors.spice, whose
# reference temperature is 30 C.
MET5_SHEET = 0.0275
MET4_SHEET = 0.046
MET5_TC = (3.500e-3, -7.500e-7)
MET4_TC = (3.424e-3, -7.739e-7)
METAL_TNOM = 30.0

# Via4: 0.38 ohm a cut ("contact via4 380" mohm, nominal extraction of
# libs.tech/magic/sky130A.tech), tc1rvia4 and tc2rvia4 of models_resistors.spice.
# A cut is 0.8 um at a 1.6 um pitch with 0.31 um of met5 around the array.
VIA4_RESISTANCE = 0.38
VIA4_TC = (1.77e-3, -1.60e-7)
VIA4_PITCH = 1.6
VIA4_SIZE = 0.8
VIA4_ENCLOSURE = 0.31

# Layer thicknesses (um), "height" lines of libs.tech/magic/sky130A.tech.
MET5_THICKNESS = 1.26
MET4_THICKNESS = 0.845

# Capacitance per area (aF/um^2) and per edge (aF/um), nominal extraction of
# libs.tech/magic/sky130A.tech (defaultareacap, defaultperimeter, defaultoverlap
# and defaultsideoverlap). The area values are oxide over thickness: met5 sits
# 5.37 um over the substrate, 0.505 um over met4.
MET5_SUBSTRATE = (6.32, 38.85)
MET4_SUBSTRATE = (8.42, 36.68)
MET5_POLY = (7.21, 39.91)
MET4_POLY = (10.01, 38.11)
MET5_MET4 = 68.33
POLY_SUBSTRATE = 106.13

# Design rules (um) from the same file: met5.1, met5.2 and met4.2.
MET5_MIN_WIDTH = 1.6
MET5_MIN_SPACING = 1.6
MET4_SPACING = 0.3

# Patterned poly shield: strips 1.5 um wide with 0.5 um slots across the turns,
# tied to a ground ring around the coil. Poly is 48.2 ohm/sq (sw_rp1 of
# parameters_res_nom.spice).
POLY_SHEET = 48.2
SHIELD_FILL = 0.75

# Without a shield the substrate is taken as 10 ohm cm, the usual p-type CMOS
# substrate (the See thesis, 1.1b); the kit gives no resistivity. The substrate
# current is assumed to spread 100 um deep.
SUBSTRATE_RESISTIVITY = 0.1
SUBSTRATE_DEPTH = 100e-6
SILICON_PERMITTIVITY = 11.9 * EPSILON0

# Current-sheet coefficients c1..c4 (Mohan et al. 1999).
CURRENT_SHEET = {"square": (1.27, 2.07, 0.18, 0.13), "octagon": (1.07, 2.29, 0.0, 0.19)}
PERIMETER_PER_DIAMETER = {"square": 4.0, "octagon": 8 * math.tan(math.pi / 8)}
TURN_STEP = {"square": 0.25, "octagon": 0.125}
SHAPE_NAME = {"square": "square", "octagon": "octagonal"}

Q_FREQUENCY = 1e9
TOP_FREQUENCY = 10e9
NOMINAL_TEMPERATURE = 27.0
SIZING_Q = 8.5


class GeometryError(ValueError):
    pass


@dataclass(frozen=True)
class Geometry:
    """Spiral dimensions in um."""

    # post-amplifier load: 5 nH, the narrowest trace for Q 8.5, and 3.875 turns for
    # the smallest footprint at that capacitance
    turns: float = 3.875
    outer: float = 352.0
    width: float = 22.0
    spacing: float = 2.0
    shape: str = "octagon"
    shunt: bool = True
    shield: str = "poly"

    def check(self):
        for name in ("turns", "outer", "width", "spacing"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise GeometryError(f"{name} must be a positive number, not {value!r}")
        if self.shape not in CURRENT_SHEET:
            raise GeometryError(f"shape must be one of {sorted(CURRENT_SHEET)}, not {self.shape!r}")
        if self.shield not in ("poly", "none"):
            raise GeometryError(f"shield must be poly or none, not {self.shield!r}")
        step = TURN_STEP[self.shape]
        if self.turns < 1 or abs(self.turns / step - round(self.turns / step)) > 1e-9:
            raise GeometryError(
                f"turns must be at least 1 and a multiple of {step} for a {self.shape} spiral, "
                f"not {self.turns}")
        if self.width < MET5_MIN_WIDTH:
            raise GeometryError(f"width {self.width} um is below the met5 minimum of "
                                f"{MET5_MIN_WIDTH} um")
        if self.spacing < MET5_MIN_SPACING:
            raise GeometryError(f"spacing {self.spacing} um is below the met5 minimum of "
                                f"{MET5_MIN_SPACING} um")
        if self.inner < self.width:
            raise GeometryError(
                f"{self.turns} turns of {self.width} um at {self.spacing} um spacing do not fit "
                f"in {self.outer} um: the inner diameter would be {self.inner:.4g} um, "
                f"less than the {self.width} um needed to land the underpass")
        return self

    @property
    def inner(self):
        return self.outer - 2 * self.turns * self.width - 2 * (self.turns - 1) * self.spacing

    @property
    def average(self):
        return (self.outer + self.inner) / 2

    @property
    def fill(self):
        return (self.outer - self.inner) / (self.outer + self.inner)

    @property
    def length(self):
        return PERIMETER_PER_DIAMETER[self.shape] * self.turns * self.average

    @property
    def area(self):
        """Square footprint in um^2, the outer diameter on each side."""
        return self.outer ** 2

    @property
    def crossings(self):
        # The underpass leaves the inner end outwards and passes every turn that
        # started at its angle, the outer port's own lead included for whole turns.
        return math.floor(self.turns + 1e-9)

    @property
    def underpass(self):
        return (self.crossings + 1) * (self.width + self.spacing)

    def options(self):
        text = (f"--shape {self.shape} --turns {self.turns:g} --outer {self.outer:g} "
                f"--width {self.width:g} --spacing {self.spacing:g} --shield {self.shield}")
        return text + (" --shunt" if self.shunt else " --no-shunt")


# Resistance with its temperature coefficients

@dataclass(frozen=True)
class Resistance:
    ohms: float
    tc1: float
    tc2: float

    def at(self, temperature, tnom=METAL_TNOM):
        delta = temperature - tnom
        return self.ohms * (1 + self.tc1 * delta + self.tc2 * delta ** 2)


def in_series(*parts):
    total = sum(part.ohms for part in parts)
    return Resistance(total, sum(part.ohms * part.tc1 for part in parts) / total,
                      sum(part.ohms * part.tc2 for part in parts) / total)


def in_parallel(*parts):
    # Second-order expansion of 1/sum(1/R(T)); exact in tc1, and the tc1 spread of
    # met4 and met5 is too small for the dropped terms to matter.
    conductance = sum(1 / part.ohms for part in parts)
    weights = [1 / part.ohms / conductance for part in parts]
    tc1 = sum(w * part.tc1 for w, part in zip(weights, parts))
    spread = sum(w * part.tc1 ** 2 for w, part in zip(weights, parts)) - tc1 ** 2
    tc2 = sum(w * part.tc2 for w, part in zip(weights, parts)) - spread
    return Resistance(1 / conductance, tc1, tc2)


def skin_depth(resistivity, frequency):
    return math.sqrt(resistivity / (math.pi * frequency * MU0))


def skin_factor(sheet, thickness, frequency):
    """R(f)/Rdc of a trace, with the effective thickness delta (1 - exp(-t/delta))."""
    if frequency == 0:
        return 1.0
    thickness *= 1e-6
    depth = skin_depth(sheet * thickness, frequency)
    return thickness / (depth * (1 - math.exp(-thickness / depth)))


def metal(layer, squares, frequency=0.0):
    sheet, thickness, tc = {"met5": (MET5_SHEET, MET5_THICKNESS, MET5_TC),
                            "met4": (MET4_SHEET, MET4_THICKNESS, MET4_TC)}[layer]
    return Resistance(sheet * squares * skin_factor(sheet, thickness, frequency), *tc)


def vias_per_landing(width):
    side = math.floor((width - 2 * VIA4_ENCLOSURE - VIA4_SIZE) / VIA4_PITCH) + 1
    return side * side


def trace_resistance(geometry, frequency=0.0):
    """Turns, underpass and its two via landings, at the metal's tnom."""
    g = geometry
    width = g.width
    landing = Resistance(VIA4_RESISTANCE / vias_per_landing(width), *VIA4_TC)
    underpass = metal("met4", g.underpass / width, frequency)
    if g.shunt:
        # The met4 shunt stops short of each crossing, leaving met5 alone there.
        cut = g.crossings * (width + 2 * MET4_SPACING)
        shunted = in_parallel(metal("met5", (g.length - cut) / width, frequency),
                              metal("met4", (g.length - cut) / width, frequency))
        turns = in_series(shunted, metal("met5", cut / width, frequency)) if cut else shunted
    else:
        turns = metal("met5", g.length / width, frequency)
    return in_series(turns, underpass, landing, landing)


def current_sheet_inductance(geometry):
    c1, c2, c3, c4 = CURRENT_SHEET[geometry.shape]
    rho = geometry.fill
    return (MU0 * geometry.turns ** 2 * geometry.average * 1e-6 * c1 / 2
            * (math.log(c2 / rho) + c3 * rho + c4 * rho ** 2))


# Skin-effect branch: Rm parallel to Rf + Lf

def branch_impedance(rm, rf, lf, omega):
    """Kamgaing et al., equations 1 to 3."""
    omega = np.asarray(omega, float)
    x2 = (omega * lf) ** 2
    denominator = (rm + rf) ** 2 + x2
    return rm * (rm * rf + rf ** 2 + x2) / denominator + 1j * rm ** 2 * omega * lf / denominator


def fit_branch(dc, matched, top, frequency=Q_FREQUENCY):
    """Rm, Rf, Lf for R(0) = dc, R(frequency) = matched and R(inf) = top."""
    if not dc < matched < top:
        raise ValueError(f"the branch needs dc < matched < top, got {dc}, {matched}, {top}")
    rm = top
    rf = rm * dc / (rm - dc)
    lf = (rm + rf) * math.sqrt((matched - dc) / (rm - matched)) / (2 * math.pi * frequency)
    return rm, rf, lf


# Pi model

def _number(value):
    return f"{value:.6g}"


@dataclass(frozen=True)
class Coil:
    geometry: Geometry
    ls: float
    rdc: float
    rm: float
    rf: float
    lf: float
    cs: float
    cox: float
    csi: float
    rsi: float
    tc1: float
    tc2: float

    def scale(self, temperature):
        delta = temperature - METAL_TNOM
        return 1 + self.tc1 * delta + self.tc2 * delta ** 2

    def series_impedance(self, frequency, temperature=NOMINAL_TEMPERATURE):
        omega = 2 * np.pi * np.asarray(frequency, float)
        scale = self.scale(temperature)
        branch = branch_impedance(self.rm * scale, self.rf * scale, self.lf, omega)
        return 1 / (1 / (1j * omega * self.ls + branch) + 1j * omega * self.cs)

    def shunt_impedance(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, float)
        return 1 / (1j * omega * self.cox) + 1 / (1 / self.rsi + 1j * omega * self.csi)

    def network(self, frequency, temperature=NOMINAL_TEMPERATURE):
        """Two-port p1, p2 against sub, as a scikit-rf network."""
        band = skrf.Frequency.from_f(np.atleast_1d(np.asarray(frequency, float)), unit="hz")
        media = skrf.media.DefinedGammaZ0(frequency=band, z0_port=50)
        series = media.resistor(self.series_impedance(band.f, temperature))
        shunt = media.shunt(media.resistor(self.shunt_impedance(band.f)) ** media.short())
        pi = shunt ** series ** shunt
        pi.name = "coil"
        return pi

    def y11(self, frequency, temperature=NOMINAL_TEMPERATURE):
        return self.network(frequency, temperature).y[:, 0, 0]

    def quality(self, frequency=Q_FREQUENCY, temperature=NOMINAL_TEMPERATURE):
        y11 = self.y11(frequency, temperature)
        q = -y11.imag / y11.real
        return float(q[0]) if np.ndim(frequency) == 0 else q

    def inductance(self, frequency=Q_FREQUENCY, temperature=NOMINAL_TEMPERATURE):
        """L of Y11 with port 2 grounded."""
        z = 1 / self.y11(frequency, temperature)
        value = z.imag / (2 * np.pi * np.atleast_1d(frequency))
        return float(value[0]) if np.ndim(frequency) == 0 else value

    def self_resonance(self, temperature=NOMINAL_TEMPERATURE):
        sweep = np.logspace(8, 12, 401)
        susceptance = self.y11(sweep, temperature).imag
        above = np.nonzero(susceptance > 0)[0]
        if len(above) == 0 or above[0] == 0:
            raise ValueError("no self-resonance between 100 MHz and 1 THz")
        start, stop = sweep[above[0] - 1], sweep[above[0]]
        return brentq(lambda f: self.y11(f, temperature)[0].imag, start, stop, rtol=1e-10)


def build(geometry=None):
    g = (geometry or Geometry()).check()
    dc = trace_resistance(g)
    # We match the branch to the skin-effect resistance exactly at 1 GHz, where Q is
    # specified, and let it settle at the 10 GHz value, the top of the band that the
    # model is used in. Yue and Wong's effective thickness overstates the rise for
    # metal thinner than its skin depth (met5 is 1.26 um against 3.0 um at 1 GHz,
    # +23% instead of almost nothing), and we keep that as an allowance for current
    # crowding in the turns, which the pi model does not otherwise carry.
    rm, rf, lf = fit_branch(dc.ohms, trace_resistance(g, Q_FREQUENCY).ohms,
                            trace_resistance(g, TOP_FREQUENCY).ohms)
    underpass_area = g.underpass * g.width
    turn_area = g.length * g.width - g.crossings * g.width ** 2
    edge = PERIMETER_PER_DIAMETER[g.shape] * (g.outer + g.inner)
    if g.shield == "poly":
        area, perimeter = MET4_POLY if g.shunt else MET5_POLY
        underpass_cap = MET4_POLY[0]
    else:
        area, perimeter = MET4_SUBSTRATE if g.shunt else MET5_SUBSTRATE
        underpass_cap = MET4_SUBSTRATE[0]
    oxide = (area * turn_area + underpass_cap * underpass_area + perimeter * edge) * 1e-18
    footprint = turn_area + underpass_area
    if g.shield == "poly":
        path = (g.outer - g.average) / 2
        rsi = 2 * POLY_SHEET * path / (SHIELD_FILL * g.length)
        csi = SHIELD_FILL * footprint * POLY_SUBSTRATE * 1e-18 / 2
    else:
        footprint_m2 = footprint * 1e-12
        rsi = 2 * SUBSTRATE_RESISTIVITY * SUBSTRATE_DEPTH / footprint_m2
        csi = footprint_m2 * SILICON_PERMITTIVITY / SUBSTRATE_DEPTH / 2
    # Rounded as written, so that the model and spice/coil.spice are one circuit.
    values = dict(ls=current_sheet_inductance(g), rdc=dc.ohms, rm=rm, rf=rf, lf=lf,
                  cs=g.crossings * g.width ** 2 * MET5_MET4 * 1e-18, cox=oxide / 2, csi=csi,
                  rsi=rsi, tc1=dc.tc1, tc2=dc.tc2)
    return Coil(geometry=g, **{name: float(_number(value)) for name, value in values.items()})


# Sizing

def outer_for(target, turns, width, spacing, shape):
    """Smallest outer diameter, on a 1 um grid, whose current-sheet L reaches target."""
    def inductance(outer):
        return current_sheet_inductance(Geometry(turns, outer, width, spacing, shape))

    smallest = 2 * turns * width + 2 * (turns - 1) * spacing + width
    if inductance(smallest + 1e-9) >= target:
        return float(math.ceil(smallest))
    largest = smallest
    while inductance(largest) < target:
        largest *= 2
        if largest > 1e5:
            return None
    outer = brentq(lambda d: inductance(d) - target, smallest + 1e-9, largest, xtol=1e-6)
    return float(math.ceil(outer - 1e-6))


def size(target, q_min=SIZING_Q, shape="octagon", spacing=2.0, shunt=True, shield="poly",
         widths=np.arange(2.0, 60.5, 1.0), max_turns=6.0):
    """Geometry of least load capacitance with Ls >= target and Q >= q_min at 1 GHz, 27 C.

    With p1 at the supply, the load node sees Cox and Cs together, so we rank by their sum.
    """
    if not (math.isfinite(target) and 0 < target < 1e-6):
        raise GeometryError(f"target inductance must be between 0 and 1 uH, not {target!r}")
    Geometry(1.0, 1e6, MET5_MIN_WIDTH, spacing, shape, shunt, shield).check()
    step = TURN_STEP[shape]
    candidates = []
    for turns in np.arange(1.0, max_turns + step / 2, step):
        for width in widths:
            outer = outer_for(target, float(turns), float(width), spacing, shape)
            if outer is None:
                continue
            geometry = Geometry(float(turns), outer, float(width), spacing, shape, shunt, shield)
            try:
                model = build(geometry)
            except GeometryError:
                continue
            candidates.append((model.cox + model.cs, outer, model))
    candidates.sort(key=lambda item: (item[0], item[1]))
    for _, _, model in candidates:
        if model.quality() >= q_min:
            return model.geometry
    raise GeometryError(f"no {shape} geometry reaches Q {q_min} at {target * 1e9:g} nH")


# SPICE

def spice(model, note=None, name="coil"):
    g = model.geometry
    shield = "a patterned poly shield" if g.shield == "poly" else "no shield"
    stack = "met5 shunted by met4" if g.shunt else "met5"
    lines = [
        f"* Generated by python3 -m pamtia.coil {g.options()}"
        + ("" if name == "coil" else f" --name {name}") + "; do not edit",
        f"* Peaking coil: {SHAPE_NAME[g.shape]} spiral of {g.turns:g} turns on {stack}, "
        f"{g.outer:g} um across,",
        f"* {g.width:g} um wide at {g.spacing:g} um spacing, met4 underpass, {shield}.",
        f"* At 27 C: Ls {model.ls * 1e9:.3f} nH, Rdc "
        f"{model.rdc * model.scale(NOMINAL_TEMPERATURE):.3f} ohm, Q {model.quality():.2f} at 1 GHz.",
    ]
    if note:
        lines.append(f"* {note}")
    lines += [
        f".subckt {name} p1 p2 sub",
        "* series branch, with Rm parallel to Rf + Lf for the skin effect",
        f"Ls p1 a {_number(model.ls)}",
        f"Rm a p2 {_number(model.rm)} coil_metal",
        f"Rf a b {_number(model.rf)} coil_metal",
        f"Lf b p2 {_number(model.lf)}",
        f"Cs p1 p2 {_number(model.cs)}",
    ]
    for port in (1, 2):
        lines += [
            f"* port {port} to sub",
            f"Cox{port} p{port} s{port} {_number(model.cox)}",
            f"Csi{port} s{port} sub {_number(model.csi)}",
            f"Rsi{port} s{port} sub {_number(model.rsi)}",
        ]
    lines += [
        "* trace metal, from the kit's res_generic_m5 and res_generic_m4",
        f".model coil_metal r tc1={_number(model.tc1)} tc2={_number(model.tc2)} "
        f"tnom={METAL_TNOM:g}",
        f".ends {name}",
    ]
    return "\n".join(lines) + "\n"


def summary(model):
    rows = [
        ("Ls", model.ls * 1e9, "nH"),
        ("L at 1 GHz", model.inductance() * 1e9, "nH"),
        ("Rdc at 27 C", model.rdc * model.scale(NOMINAL_TEMPERATURE), "ohm"),
        ("Rm at 30 C", model.rm, "ohm"),
        ("Rf at 30 C", model.rf, "ohm"),
        ("Lf", model.lf * 1e9, "nH"),
        ("Cs", model.cs * 1e15, "fF"),
        ("Cox", model.cox * 1e15, "fF"),
        ("Csi", model.csi * 1e15, "fF"),
        ("Rsi", model.rsi, "ohm"),
        ("tc1", model.tc1, "1/K"),
        ("tc2", model.tc2, "1/K^2"),
    ]
    rows += [(f"Q at 1 GHz, {t:g} C", model.quality(temperature=t), "")
             for t in (0.0, NOMINAL_TEMPERATURE, 100.0)]
    rows.append(("self-resonance", model.self_resonance() / 1e9, "GHz"))
    rows.append(("footprint", model.geometry.area / 1e6, "mm^2"))
    return "\n".join(f"{name:<20} {value:.4g} {unit}".rstrip() for name, value, unit in rows)


def main(argv=None):
    defaults = Geometry()
    parser = argparse.ArgumentParser(prog="python3 -m pamtia.coil",
                                     description="Write the peaking coil's subcircuit.")
    parser.add_argument("--out", required=True, help="SPICE file to write")
    parser.add_argument("--shape", choices=sorted(CURRENT_SHEET), default=defaults.shape)
    parser.add_argument("--turns", type=float, default=None)
    parser.add_argument("--outer", type=float, default=None, help="outer diameter, um")
    parser.add_argument("--width", type=float, default=None, help="trace width, um")
    parser.add_argument("--spacing", type=float, default=defaults.spacing, help="um")
    parser.add_argument("--shunt", action=argparse.BooleanOptionalAction, default=defaults.shunt,
                        help="met4 under the met5 turns")
    parser.add_argument("--shield", choices=("poly", "none"), default=defaults.shield)
    parser.add_argument("--inductance", type=float, default=None,
                        help="size for this Ls in nH instead of --turns, --outer and --width")
    parser.add_argument("--q-min", type=float, default=SIZING_Q,
                        help="least Q at 1 GHz and 27 C when sizing")
    parser.add_argument("--name", default="coil", help="subcircuit name")
    args = parser.parse_args(argv)

    try:
        if args.inductance is not None:
            if any(value is not None for value in (args.turns, args.outer, args.width)):
                parser.error("--inductance picks turns, outer and width itself")
            geometry = size(args.inductance * 1e-9, args.q_min, args.shape, args.spacing,
                            args.shunt, args.shield)
            note = f"Sized for Ls >= {args.inductance:g} nH and Q >= {args.q_min:g}."
        else:
            geometry = Geometry(
                turns=defaults.turns if args.turns is None else args.turns,
                outer=defaults.outer if args.outer is None else args.outer,
                width=defaults.width if args.width is None else args.width,
                spacing=args.spacing, shape=args.shape, shunt=args.shunt, shield=args.shield)
            note = None
        model = build(geometry)
    except GeometryError as error:
        print(f"coil: error: {error}", file=sys.stderr)
        return 2

    with open(args.out, "w") as file:
        file.write(spice(model, note, args.name))
    print(summary(model))
    return 0


if __name__ == "__main__":
    sys.exit(main())
