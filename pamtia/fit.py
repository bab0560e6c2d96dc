"""Fits of the behavioural model's block responses."""

import numpy as np
from scipy.optimize import least_squares


class FitError(ValueError):
    pass


def _check(frequency, response, name):
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    if frequency.ndim != 1 or len(frequency) < 8 or len(frequency) != len(response):
        raise FitError(f"{name}: need at least 8 points of frequency and response")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FitError(f"{name}: frequency must be positive and rising")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise FitError(f"{name}: response holds nan, inf or zero")
    return frequency, response


def _band(frequency, response, low, high, name):
    keep = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(keep) < 8:
        raise FitError(f"{name}: fewer than 8 points between {low:g} and {high:g} Hz")
    return frequency[keep], response[keep]


def _solve(model, start, frequency, response, name, bounds=None):
    """Least squares on the relative complex error, parameters in log form."""
    start = np.log(np.asarray(start, float))
    if bounds is None:
        bounds = (np.full(len(start), -np.inf), np.full(len(start), np.inf))
    else:
        bounds = (np.log(bounds[0]), np.log(bounds[1]))
        start = np.clip(start, bounds[0] + 1e-9, bounds[1] - 1e-9)

    def residual(logs):
        error = (model(frequency, *np.exp(logs)) - response) / np.abs(response)
        return np.concatenate((error.real, error.imag))

    result = least_squares(residual, start, bounds=bounds, x_scale=1.0, xtol=1e-12,
                           ftol=1e-12, gtol=1e-12, max_nfev=4000)
    if not result.success:
        raise FitError(f"{name}: fit did not converge ({result.message})")
    values = np.exp(result.x)
    worst = float(np.max(np.abs(model(frequency, *values) - response) / np.abs(response)))
    return values, worst


# Input: c_in beside r_in + s l_in

def input_impedance(frequency, c_in, r_in, l_in):
    s = 2j * np.pi * np.asarray(frequency, float)
    return 1 / (s * c_in + 1 / (r_in + s * l_in))


def fit_input(frequency, impedance, low=1e7, high=5e9):
    frequency, impedance = _check(frequency, impedance, "input")
    f, z = _band(frequency, impedance, low, high, "input")
    r_in = float(np.real(z[0]))
    if r_in <= 0:
        raise FitError("input: resistance at the band's start is not positive")
    c_in = max(float(np.imag(1 / z[-1])) / (2 * np.pi * f[-1]), 1e-15)
    values, worst = _solve(input_impedance, [c_in, r_in, r_in / (2 * np.pi * 1e9)], f, z,
                           "input", bounds=([1e-17, 1, 1e-13], [1e-10, 1e6, 1e-6]))
    c_in, r_in, l_in = values
    return {"c_in": c_in, "r_in": r_in, "l_in": l_in, "worst": worst}


# Input, large signal: the loop's law v_in + r_in i, until the TIA's output
# reaches its floor (pd then sits v_floor plus the drop across Rf and its
# clamp) or its ceiling (v_ceiling plus Rf's drop)

def softplus(x, width):
    x = np.asarray(x, float)
    return width * np.logaddexp(0.0, x / width)


def input_static(current, v_in, r_in, v_floor, v_ceiling, r_f, i_clamp, r_clamp, i_turn, v_turn):
    current = np.asarray(current, float)
    loop = v_in + r_in * current
    up = v_floor + r_f * current - (r_f - r_clamp) * softplus(current - i_clamp, i_turn)
    down = v_ceiling + r_f * current
    return loop + softplus(up - loop, v_turn) - softplus(loop - down, v_turn)


INPUT_STATIC = ("v_floor", "v_ceiling", "r_f", "i_clamp", "r_clamp", "i_turn", "v_turn")


def fit_input_static(current, voltage, v_in, r_in):
    """The input's voltage against its current over the whole range of overload.

    v_in and r_in are the loop's own, from the operating point and the AC fit.
    The worst error is in volts.
    """
    current = np.asarray(current, float)
    voltage = np.asarray(voltage, float)
    if len(current) < 16 or len(current) != len(voltage) or not np.all(np.isfinite(current)) \
            or not np.all(np.isfinite(voltage)):
        raise FitError("input static: need at least 16 finite points")
    if np.min(current) >= 0 or np.max(current) <= 0:
        raise FitError("input static: the sweep must cross zero")
    top = np.max(current)

    # r_f and the floor from the top of the sweep, the ceiling from its bottom
    def unpack(values):
        v_floor, v_ceiling, r_f, i_clamp, r_clamp, i_turn, v_turn = values
        return (v_floor, v_ceiling, 1e3 * r_f, top * i_clamp, 1e3 * r_clamp, top * i_turn,
                v_turn)

    def residual(values):
        return input_static(current, v_in, r_in, *unpack(values)) - voltage

    # The turn into the floor is held under 50 mV wide, or the fit trades it
    # against the floor and Rf and ends far from the circuit's values.
    start = [0.1, v_in + 0.7, 1.5, 0.3, 0.2, 0.05, 0.02]
    result = least_squares(residual, start,
                           bounds=([0, v_in, 0.5, 0.01, 0.01, 0.003, 0.002],
                                   [v_in, 3, 5, 10, 5, 1, 0.05]),
                           xtol=1e-12, ftol=1e-12, max_nfev=20000)
    if not result.success:
        raise FitError(f"input static: fit did not converge ({result.message})")
    fitted = {name: float(value) for name, value in zip(INPUT_STATIC, unpack(result.x))}
    fitted["worst"] = float(np.max(np.abs(residual(result.x))))
    return fitted


# TIA: k (1 + s/wz) / ((1 + s/(q w0) + s^2/w0^2) (1 + s/wp))

def tia_response(frequency, k, f0, q, fz, fp):
    s = 2j * np.pi * np.asarray(frequency, float)
    w0, wz, wp = 2 * np.pi * f0, 2 * np.pi * fz, 2 * np.pi * fp
    return k * (1 + s / wz) / (1 + s / (q * w0) + (s / w0) ** 2) / (1 + s / wp)


def fit_tia(frequency, response, low=1e7, high=5e9):
    frequency, response = _check(frequency, response, "tia")
    f, h = _band(frequency, response, low, high, "tia")
    k = float(np.abs(h[0]))
    phase = np.unwrap(np.angle(h))
    crossing = np.nonzero(phase < -np.pi / 2)[0]
    f0 = float(f[crossing[0]]) if len(crossing) else float(f[-1])
    q = min(max(float(np.abs(np.interp(f0, f, np.abs(h)))) / k, 0.3), 3.0)
    values, worst = _solve(tia_response, [k, f0, q, 20 * f0, 5 * f0], f, h, "tia",
                           bounds=([k / 10, f0 / 20, 0.1, f0 / 2, f0 / 2],
                                   [k * 10, f0 * 20, 10, 1e14, 1e14]))
    k, f0, q, fz, fp = values
    return {"k": k, "f0": f0, "q": q, "fz": fz, "fp": fp, "worst": worst}


# Post-amplifier: gm into R_L, then the coil to AC ground, with the pair's output
# resistance r_pair and c_out at the output node, and the pair's own pole

def load_impedance(frequency, r_load, c_out, r_pair, r_coil, l_coil, c_coil, r_shunt,
                   r_damp=np.inf):
    """The coil with its damper r_damp across it (none where infinite)."""
    s = 2j * np.pi * np.asarray(frequency, float)
    coil = 1 / (1 / coil_impedance(frequency, r_coil, l_coil, c_coil, r_shunt) + 1 / r_damp)
    return 1 / (s * c_out + 1 / r_pair + 1 / (r_load + coil))


def postamp_gain(frequency, gm, r_load, c_out, r_pair, f_gm, r_coil, l_coil, c_coil, r_shunt,
                 r_damp=np.inf):
    s = 2j * np.pi * np.asarray(frequency, float)
    load = load_impedance(frequency, r_load, c_out, r_pair, r_coil, l_coil, c_coil, r_shunt,
                          r_damp)
    return gm * load / (1 + s / (2 * np.pi * f_gm))


def fit_postamp(frequency, gain, r_coil, l_coil, c_coil, r_shunt, r_damp=np.inf, low=1e7,
                high=5e9):
    frequency, gain = _check(frequency, gain, "postamp")
    f, a = _band(frequency, gain, low, high, "postamp")
    a0 = float(np.abs(a[0]))
    r_load = 300.0
    gm = a0 / (r_load + r_coil)

    def model(frequency, gm, r_load, c_out, r_pair, f_gm):
        return postamp_gain(frequency, gm, r_load, c_out, r_pair, f_gm, r_coil, l_coil, c_coil,
                            r_shunt, r_damp)

    values, worst = _solve(model, [gm, r_load, 150e-15, 10 * r_load, 20e9], f, a, "postamp",
                           bounds=([1e-5, 10, 1e-16, 10, 1e8], [1, 1e5, 1e-11, 1e7, 1e13]))
    gm, r_load, c_out, r_pair, f_gm = values
    return {"gm": gm, "r_load": r_load, "c_out": c_out, "r_pair": r_pair, "f_gm": f_gm,
            "worst": worst}


# Coil seen from its load port, the other port at AC ground: (r + s l) beside c in series
# with r_shunt, the loss of the port's path to the substrate

def coil_impedance(frequency, r_coil, l_coil, c_coil, r_shunt):
    s = 2j * np.pi * np.asarray(frequency, float)
    return 1 / (1 / (r_shunt + 1 / (s * c_coil)) + 1 / (r_coil + s * l_coil))


def fit_coil(frequency, impedance, low=1e8, high=6e9):
    """Fits through the self-resonance, which lies inside the post-amplifier's band."""
    frequency, impedance = _check(frequency, impedance, "coil")
    f, z = _band(frequency, impedance, low, high, "coil")
    l_coil = float(np.imag(z[0])) / (2 * np.pi * f[0])
    r_coil = max(float(np.real(z[0])), 1e-3)
    # the first guess of c_coil from the self-resonance, the top of |z| in the band
    resonance = float(f[int(np.argmax(np.abs(z)))])
    c_coil = 1 / ((2 * np.pi * resonance) ** 2 * l_coil)
    values, worst = _solve(coil_impedance, [r_coil, l_coil, c_coil, 5.0], f, z, "coil",
                           bounds=([1e-3, 1e-11, 1e-16, 1e-3], [1e3, 1e-6, 1e-10, 1e4]))
    r_coil, l_coil, c_coil, r_shunt = values
    return {"r_coil": r_coil, "l_coil": l_coil, "c_coil": c_coil, "r_shunt": r_shunt,
            "worst": worst}


# Offset loop: integrator of finite gain, then the gate filter

def integrator(frequency, f_int, a_int, f_gate):
    s = 2j * np.pi * np.asarray(frequency, float)
    return 1 / (s / (2 * np.pi * f_int) + 1 / a_int) / (1 + s / (2 * np.pi * f_gate))


def fit_integrator(frequency, response, low=1.0, high=1e6):
    """Below the loop's higher poles; a response of either sign, returned in sign."""
    frequency, response = _check(frequency, response, "integrator")
    f, h = _band(frequency, response, low, high, "integrator")
    sign = 1.0 if np.real(h[0]) > 0 else -1.0
    h = sign * h
    a_int = float(np.abs(h[0]))
    magnitude = np.abs(h)
    unity = np.nonzero(magnitude < 1)[0]
    f_int = float(f[unity[0]]) if len(unity) else float(f[-1])
    values, worst = _solve(integrator, [f_int, a_int, 30 * f_int], f, h, "integrator",
                           bounds=([1, 1, 1e2], [1e9, 1e9, 1e10]))
    f_int, a_int, f_gate = values
    return {"f_int": f_int, "a_int": a_int, "f_gate": f_gate, "sign": sign, "worst": worst}


# Input noise: a white floor and the f^2 rise of en on the input capacitance

def fit_noise(frequency, density, low=1e7, high=1e9):
    """in_white (A/rtHz) and en*c (A s/rtHz) of density^2 = in^2 + (2 pi f en c)^2."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if len(frequency) < 8 or len(frequency) != len(density):
        raise FitError("noise: need at least 8 points of frequency and density")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise FitError("noise: density holds nan, inf or a non-positive value")
    keep = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(keep) < 4:
        raise FitError(f"noise: fewer than 4 points between {low:g} and {high:g} Hz")
    f, d = frequency[keep], density[keep]
    # relative error of the power, each column scaled to unit size for the solver
    basis = np.column_stack((np.ones_like(f), (2 * np.pi * f) ** 2)) / d[:, None] ** 2
    scale = np.linalg.norm(basis, axis=0)
    solution, *_ = np.linalg.lstsq(basis / scale, np.ones_like(f), rcond=None)
    white, rise = solution / scale
    if white <= 0:
        raise FitError("noise: no white floor in the band")
    rise = max(rise, 0.0)
    return {"in_white": float(np.sqrt(white)), "en_c": float(np.sqrt(rise))}


def integrated_noise(frequency, density, low=1e6, high=1e9):
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    keep = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(keep) < 2:
        raise FitError("noise: band holds fewer than 2 points")
    return float(np.sqrt(np.trapezoid(density[keep] ** 2, frequency[keep])))


# Static curves: a tanh bend with an even term, then a clip at the swing limits

def clip(u, v_hi, v_lo, m):
    u = np.asarray(u, float)
    ratio = np.where(u > 0, u / v_hi, -u / v_lo)
    return u / (1 + ratio ** m) ** (1 / m)


def static_curve(x, a0, k2, x_bend, v_hi, v_lo, m):
    """a0 x_bend tanh((x + k2 x^2) / x_bend), clipped at v_hi and -v_lo."""
    x = np.asarray(x, float)
    return clip(a0 * x_bend * np.tanh((x + k2 * x ** 2) / x_bend), v_hi, v_lo, m)


def fit_static_curve(x, y, limit=np.inf):
    """Fit within |x| <= limit, the small-signal part weighted as much as the limits."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if len(x) < 16 or len(x) != len(y) or not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise FitError("static curve: need at least 16 finite points")
    keep = np.abs(x) <= limit
    x, y = x[keep], y[keep]
    if len(x) < 16:
        raise FitError(f"static curve: fewer than 16 points within {limit:g}")
    if np.min(x) >= 0 or np.max(x) <= 0:
        raise FitError("static curve: the sweep must cross zero")
    # the curve's own offset at x = 0 is the block's, not its distortion
    y = y - np.interp(0.0, x, y)
    span = min(-np.min(x), np.max(x))
    centre = np.abs(x) <= 0.3 * span
    if np.count_nonzero(centre) < 5:
        raise FitError("static curve: fewer than 5 points in its centre")
    curve, slope, _ = np.polyfit(x[centre], y[centre], 2)
    if slope <= 0:
        raise FitError("static curve: slope at the origin is not positive")
    weight = 1 + 3 * np.exp(-(x / (0.25 * span)) ** 2)
    scale = np.max(np.abs(y))

    # parameters scaled to about one: gain, even term and bend by the sweep's span
    def unpack(values):
        a0, k2, bend, v_hi, v_lo, m = values
        return slope * a0, k2 / span, span * bend, scale * v_hi, scale * v_lo, m

    def residual(values):
        return weight * (static_curve(x, *unpack(values)) - y) / scale

    start = [1.0, np.clip(curve / slope * span, -0.9, 0.9), 3.0, np.max(y) / scale,
             -np.min(y) / scale, 4.0]
    result = least_squares(residual, start, bounds=([0.2, -2, 0.05, 0.05, 0.05, 1],
                                                    [5, 2, 100, 5, 5, 40]),
                           xtol=1e-12, ftol=1e-12, max_nfev=20000)
    if not result.success:
        raise FitError(f"static curve: fit did not converge ({result.message})")
    a0, k2, x_bend, v_hi, v_lo, m = unpack(result.x)
    worst = float(np.max(np.abs(static_curve(x, a0, k2, x_bend, v_hi, v_lo, m) - y))) / scale
    return {"a0": float(a0), "k2": float(k2), "x_bend": float(x_bend), "v_hi": float(v_hi),
            "v_lo": float(v_lo), "m": float(m), "worst": worst}


def harmonics_db(curve, amplitude, orders=(2, 3), points=512):
    """Harmonics of a static curve driven by a sine, in dB below the fundamental."""
    phase = 2 * np.pi * np.arange(points) / points
    spectrum = np.abs(np.fft.rfft(curve(amplitude * np.sin(phase))))
    return [float(20 * np.log10(max(spectrum[order], 1e-30) / spectrum[1])) for order in orders]


# TIA distortion against frequency: the static bend's, raised where the loop
# gain falls by (1 + s/w_hd) / (1 + s/w_hd_top), at the harmonic's frequency.
# At the output it adds to the post-amplifier's own even term, so the fit
# takes the two with their signs.

def distortion_rise(frequency, f_hd, f_hd_top):
    s = 2j * np.pi * np.asarray(frequency, float)
    return (1 + s / (2 * np.pi * f_hd)) / (1 + s / (2 * np.pi * f_hd_top))


def fit_distortion(frequency, hd2_db, static_hd2_db, k2_tia, k2_post, weight=None):
    """f_hd and f_hd_top from the output's HD2 at several frequencies.

    k2_tia is the TIA's even term referred to its input current, k2_post the
    post-amplifier's referred to the TIA's input (its own times the TIA's gain).
    """
    frequency = np.asarray(frequency, float)
    hd2_db = np.asarray(hd2_db, float)
    if len(frequency) < 2 or len(hd2_db) != len(frequency) or not np.all(np.isfinite(hd2_db)):
        raise FitError("distortion: need HD2 at two or more frequencies")
    if k2_tia + k2_post == 0:
        raise FitError("distortion: the static even terms cancel")

    def predicted(values):
        f_hd, f_top = np.exp(values)
        even = k2_tia * distortion_rise(2 * frequency, f_hd, f_top) + k2_post
        return static_hd2_db + 20 * np.log10(np.abs(even) / abs(k2_tia + k2_post))

    weight = np.ones(len(frequency)) if weight is None else np.asarray(weight, float)

    def residual(values):
        return weight * (predicted(values) - hd2_db)

    start = np.log([2 * np.max(frequency), 100 * np.max(frequency)])
    result = least_squares(residual, start, bounds=(np.log([1e6, 1e7]), np.log([1e12, 1e14])),
                           xtol=1e-12, ftol=1e-12, max_nfev=4000)
    if not result.success:
        raise FitError(f"distortion: fit did not converge ({result.message})")
    f_hd, f_top = np.exp(result.x)
    error = predicted(result.x) - hd2_db
    worst = float(np.max(np.abs(error[weight == np.max(weight)])))
    return {"f_hd": float(f_hd), "f_hd_top": float(f_top), "worst_db": worst,
            "error_db": [float(value) for value in error]}


# Offset loop's sink: a square-law device under its source resistance, with the
# weak-to-strong inversion interpolation of its overdrive, clipped as it
# leaves saturation at a ceiling i_top with its drain at the input's level,
# in proportion to its drain (drain, the drain over that level) elsewhere

def sink_current(gate, vth, beta, r_s, n, i_top, m_top, temperature=300.15, drain=1.0):
    phi = 1.380649e-23 * temperature / 1.602176634e-19
    overdrive = softplus(np.asarray(gate, float) - vth, 2 * n * phi)
    root = np.sqrt(1 + 2 * beta * r_s * overdrive)
    square_law = beta / 2 * ((root - 1) / (beta * r_s)) ** 2
    return clip(square_law, i_top * np.asarray(drain, float), 1.0, m_top)


SINK = ("vth", "beta", "r_s", "n", "i_top", "m_top")


def fit_sink(gate, current, temperature=300.15, drain=None):
    """The sink's current against its gate where the loop holds it, to the top of its range.

    drain, if given, is each point's drain over the input's level; a second
    sweep, of the drain with the gate held, shows the ceiling's part in it.
    """
    gate = np.asarray(gate, float)
    current = np.asarray(current, float)
    drain = np.ones_like(gate) if drain is None else np.asarray(drain, float)
    if len(gate) < 8 or len(gate) != len(current) or len(drain) != len(gate) \
            or not np.all(np.isfinite(gate)) or not np.all(np.isfinite(current)) \
            or not np.all(np.isfinite(drain)):
        raise FitError("sink: need at least 8 finite points")
    keep = current > 2e-6
    if np.count_nonzero(keep) < 8:
        raise FitError("sink: fewer than 8 points above 2 uA")
    gate, current, drain = gate[keep], current[keep], drain[keep]
    floor = 0.02 * np.max(current)

    def unpack(values):
        vth, log_beta, log_r, n, log_top, m_top = values
        return vth, np.exp(log_beta), np.exp(log_r), n, np.exp(log_top), m_top

    def residual(values):
        model = sink_current(gate, *unpack(values), temperature=temperature, drain=drain)
        return (model - current) / (current + floor)

    at_level = drain <= 1.05
    ceiling = np.max(current[at_level]) if np.any(at_level) else np.max(current)
    start = [np.min(gate) - 0.05, np.log(3e-3), np.log(450.0), 1.4, np.log(1.2 * ceiling), 4]
    result = least_squares(residual, start,
                           bounds=([-0.5, np.log(1e-5), 0, 1, np.log(1e-5), 1],
                                   [1.5, 0, np.log(1e5), 3, 0, 40]),
                           xtol=1e-12, ftol=1e-12, max_nfev=8000)
    if not result.success:
        raise FitError(f"sink: fit did not converge ({result.message})")
    values = unpack(result.x)
    model = sink_current(gate, *values, temperature=temperature, drain=drain)
    worst = float(np.max(np.abs(model - current) / np.maximum(current, floor)))
    fitted = {name: float(value) for name, value in zip(SINK, values)}
    fitted["worst"] = worst
    return fitted


def sink_transconductance(gate, sink, temperature=300.15, step=1e-4):
    values = [sink[name] for name in SINK]
    return float((sink_current(gate + step, *values, temperature=temperature)
                  - sink_current(gate - step, *values, temperature=temperature)) / (2 * step))


# Sink noise against its transconductance g_s:
# in_sink0^2 + 4 k T gamma g_s + k_gate g_s^2 / f^a_gate

def fit_sink_noise(frequency, densities, transconductances, temperature=300.15, low=1e6, high=1e9):
    """One density a sink current, each with the sink's transconductance there."""
    frequency = np.asarray(frequency, float)
    if len(densities) < 2 or len(densities) != len(transconductances):
        raise FitError("sink noise: need two or more currents")
    keep = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(keep) < 8:
        raise FitError(f"sink noise: fewer than 8 points between {low:g} and {high:g} Hz")
    f = frequency[keep]
    powers = []
    for density in densities:
        density = np.asarray(density, float)
        if len(density) != len(frequency) or not np.all(np.isfinite(density)) or np.any(density <= 0):
            raise FitError("sink noise: a density holds nan, inf, a non-positive value or a "
                           "different sweep")
        powers.append(density[keep] ** 2)
    powers = np.array(powers)
    g = np.asarray(transconductances, float)[:, None]
    thermal = 4 * 1.380649e-23 * temperature

    def model(values):
        floor, gamma, log_k, exponent = values
        return floor ** 2 * 1e-24 + thermal * gamma * g + np.exp(log_k) * g ** 2 / f ** exponent

    # each point weighted by its share of the integral over log-spaced points
    share = f / np.sum(powers * f, axis=1, keepdims=True)

    def residual(values):
        return ((model(values) - powers) * share).ravel()

    start = [1.0, 1.0, np.log(np.max(powers[:, 0] / g[:, 0] ** 2) * f[0] ** 2), 2.0]
    result = least_squares(residual, start, bounds=([0, 0, -200, 0.5], [100, 20, 200, 4]),
                           xtol=1e-12, ftol=1e-12, max_nfev=4000)
    if not result.success:
        raise FitError(f"sink noise: fit did not converge ({result.message})")
    floor, gamma, log_k, exponent = result.x
    # the error of the integrated noise, the figure that the model is held to
    worst = float(np.max(np.abs(np.sqrt(np.sum(model(result.x) * f, axis=1)
                                        / np.sum(powers * f, axis=1)) - 1)))
    return {"in_sink0": float(floor * 1e-12), "gamma_s": float(gamma), "k_gate": float(np.exp(log_k)),
            "a_gate": float(exponent), "worst": worst}
