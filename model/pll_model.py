"""Phase-domain model of the synthesiser, fed by the block figures of the model bench.

usage: python3 model/pll_model.py FIGURES.json --package rtl/pll_ctrl_pkg.sv [--spectrum OUT.csv]
       python3 model/pll_model.py FIGURES.json --package rtl/pll_ctrl_pkg.sv --dynamics
"""

import argparse
import csv
import json
import math
import re
import sys

import numpy as np
from scipy import interpolate, optimize

import step

BOLTZMANN = 1.380649e-23
BAND_LOW = 1e4
BAND_HIGH = 1e8
WINDOW_MARGIN_V = 0.6
OUTPUT_DIVIDE = 2
REFERENCE_FLOOR_DBC = -150.0
LOWEST_REFERENCE_HZ = 487.5e6
CLOCK_DIVIDE = 4

# the count handshake takes about five clk cycles a window, and the lock flag passes a two-flop
# synchroniser
HANDSHAKE_CYCLES = 5
SYNCHRONISER_CYCLES = 2

# acquisition ends inside 100 ps, tighter than the lock window detector's threshold
LOCK_WINDOW_S = 100e-12

# starts of the acquisition, in half reference periods of phase error
ACQUISITION_STARTS = (0.0, 1.0, -1.0)

SOURCES = ("oscillator", "bias", "pump", "resistor", "reference", "pfd", "shifters", "chain", "output")

# the sources read as edges, from the reference buffer on; the last is outside the loop
EDGE_SOURCES = SOURCES[SOURCES.index("reference"):]
LOOP_EDGE_SOURCES = EDGE_SOURCES[:-1]
OUTPUT_SOURCE = EDGE_SOURCES[-1]

# the groups from the phase detector to the pump, whose pulses also end
PULSE_SOURCES = SOURCES[SOURCES.index("pfd"):SOURCES.index("chain")]
EDGE_KINDS = ("start", "end")


class ModelError(ValueError):
    pass


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{what} is {value!r}, not a finite number")
    return float(value)


def positive(value, what):
    value = finite(value, what)
    if value <= 0:
        raise ModelError(f"{what} must be positive, not {value}")
    return value


def series(values, what, length=None):
    if not isinstance(values, list) or not values:
        raise ModelError(f"{what} must be a non-empty list")
    result = np.array([finite(v, f"{what}[{i}]") for i, v in enumerate(values)])
    if length is not None and len(result) != length:
        raise ModelError(f"{what} holds {len(result)} values, {length} expected")
    return result


def field(record, key, what):
    if not isinstance(record, dict) or key not in record:
        raise ModelError(f"{what} has no '{key}'")
    return record[key]


# loop filter and open loop

def filter_impedance(s, r, c1, c2):
    branch = r + 1.0 / (s * c1)
    shunt = 1.0 / (s * c2)
    return branch * shunt / (branch + shunt)


def open_loop(f, loop):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    z = filter_impedance(s, loop["r"], loop["c1"], loop["c2"])
    return loop["icp"] * loop["kvco"] * z * np.exp(-s * loop["delay"]) / (loop["n"] * s)


def unity_gain_hz(loop):
    def excess(log_f):
        return math.log(abs(open_loop(10.0 ** log_f, loop)))
    if excess(2.0) < 0 or excess(11.0) > 0:
        raise ModelError("the open-loop gain does not cross unity between 100 Hz and 100 GHz")
    return 10.0 ** optimize.brentq(excess, 2.0, 11.0, xtol=1e-12)


def phase_margin_deg(loop, f=None):
    if f is None:
        f = unity_gain_hz(loop)
    w = 2 * math.pi * f
    series_c = loop["c1"] * loop["c2"] / (loop["c1"] + loop["c2"])
    lead = math.atan(w * loop["r"] * loop["c1"]) - math.atan(w * loop["r"] * series_c)
    return math.degrees(lead - w * loop["delay"])


def closed_loop_3db_hz(loop):
    grid = np.logspace(2, 11, 2000)
    gain = open_loop(grid, loop)
    magnitude = np.abs(gain / (1 + gain))
    above = np.nonzero(magnitude >= 1 / math.sqrt(2))[0]
    if len(above) == 0 or above[-1] == len(grid) - 1:
        raise ModelError("the closed loop has no -3 dB point below 100 GHz")
    k = above[-1]

    def excess(log_f):
        g = open_loop(10.0 ** log_f, loop)
        return abs(g / (1 + g)) - 1 / math.sqrt(2)
    return 10.0 ** optimize.brentq(excess, math.log10(grid[k]), math.log10(grid[k + 1]), xtol=1e-12)


# noise integrals

def band_grid(low=BAND_LOW, high=BAND_HIGH, points=4001):
    return np.logspace(math.log10(low), math.log10(high), points)


def integrate(f, density):
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.shape != density.shape or len(f) < 2 or np.any(np.diff(f) <= 0):
        raise ModelError("a noise integral needs rising frequencies and one density each")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ModelError("a noise density is negative or not finite")
    return float(np.trapezoid(density, f))


def sampled_white(sigma_s, rate_hz):
    # one-sided density of one jitter sample a period, white up to half the rate
    return 2.0 * sigma_s ** 2 / rate_hz


def edge_jitter_s(noise_a2_hz, load_current_a, self_capacitance_f, swing_v, slope_v_s, conductance_s=0.0):
    # the node gathers the stage's noise current over the edge, whose length is taken as the swing
    # over the crossing slope. the edge is driven by the current into the load plus the current
    # that charges the stage's own capacitance. the stage's own conductance at the node lets the
    # gathered noise leak away with the time constant of the node's whole capacitance, so the
    # edge's length is replaced by (tau / 2)(1 - exp(-2 T / tau)); a negative conductance (a
    # latch regenerating) grows it instead.
    noise = positive(noise_a2_hz, "edge noise")
    slope = abs(finite(slope_v_s, "edge slope"))
    if slope == 0:
        raise ModelError("an edge with no slope at its crossing")
    capacitance = finite(self_capacitance_f, "edge self capacitance")
    if capacitance < 0:
        raise ModelError(f"edge self capacitance is negative ({capacitance})")
    current = abs(finite(load_current_a, "edge load current")) + capacitance * slope
    if current == 0:
        raise ModelError("an edge with no current at its crossing")
    duration = positive(swing_v, "edge swing") / slope
    leak = 2.0 * duration * finite(conductance_s, "edge conductance") * slope / current
    if leak != 0.0:
        duration *= -math.expm1(-leak) / leak
    return math.sqrt(noise * duration / 2.0) / current


def figure_of_merit_db(jitter_s, power_w):
    # random jitter for the power: 10 log10(sigma^2 P / (1 s^2 1 mW))
    return 10.0 * math.log10(positive(jitter_s, "jitter") ** 2 * positive(power_w, "power") / 1e-3)


def time_to_dbc(f_carrier, time_density):
    return 10.0 * np.log10((2 * np.pi * f_carrier) ** 2 * np.asarray(time_density) / 2.0)


def rms_ps(variance_s2):
    return math.sqrt(variance_s2) * 1e12


def worst(values, mode):
    values = [finite(v, "a figure") for v in values]
    if not values:
        raise ModelError("no values to take a worst from")
    if mode == "min":
        return min(values)
    if mode == "max":
        return max(values)
    raise ModelError(f"worst: mode must be min or max, not {mode!r}")


# impulse sensitivity of the oscillator

def load_wave(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as problem:
        raise ModelError(f"waveform {path}: {problem}") from None
    if data.shape[1] != 2 * columns or data.shape[0] < 10:
        raise ModelError(f"waveform {path} holds {data.shape} values, {2 * columns} columns expected")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"waveform {path} holds a value that is not finite")
    return data[:, 0], data[:, 1]


def zero_crossings(t, v):
    t = np.asarray(t)
    v = np.asarray(v)
    hit = np.nonzero((v[:-1] < 0) != (v[1:] < 0))[0]
    times = t[hit] + (t[hit + 1] - t[hit]) * (0 - v[hit]) / (v[hit + 1] - v[hit])
    rising = v[hit + 1] > v[hit]
    return times, rising


# each kick's place in the cycle (0 to 1 from the rising crossing) and the phase it moved the
# oscillator by against the unkicked run, per coulomb
def impulse_sensitivity(t_free, v_free, t_kicked, v_kicked, kick_times, charge, width):
    charge = positive(charge, "kick charge")
    free, rising = zero_crossings(t_free, v_free)
    kicked, _ = zero_crossings(t_kicked, v_kicked)
    count = min(len(free), len(kicked))
    if count < 20 or abs(len(free) - len(kicked)) > 2:
        raise ModelError(f"the kicked and unkicked runs cross zero {len(kicked)} and {len(free)} times")
    free, kicked, rising = free[:count], kicked[:count], rising[:count]
    rises = free[rising]
    f0 = (len(rises) - 1) / (rises[-1] - rises[0])
    phase = 2 * np.pi * f0 * (free - kicked)

    kick_times = np.asarray(kick_times, dtype=float)
    if np.any(np.abs(phase[free < kick_times[0] - 0.2 / f0]) > 1e-6):
        raise ModelError("the kicked run parts from the unkicked one before the first kick")

    def settled(before):
        chosen = np.nonzero(free < before - 0.1 / f0)[0][-2:]
        if len(chosen) < 2:
            raise ModelError("a kick has no crossings before it")
        return phase[chosen].mean()

    ends = list(kick_times[1:]) + [free[-1] + 0.2 / f0]
    levels = [settled(t) for t in kick_times] + [settled(ends[-1])]
    shifts = np.diff(levels)
    centres = kick_times + width / 2.0
    positions = []
    for centre in centres:
        last = rises[rises <= centre]
        if len(last) == 0:
            raise ModelError("a kick comes before the first rising crossing")
        positions.append(((centre - last[-1]) * f0) % 1.0)
    return f0, np.array(positions), shifts / charge


def oscillator_density(sensitivity, tank_noise):
    # free-running phase density S(f) = coefficient / (2 pi f)^2 from the kicks' sensitivity and
    # the tank's white noise current at the same points of the cycle
    sensitivity = np.asarray(sensitivity, dtype=float)
    tank_noise = np.asarray(tank_noise, dtype=float)
    if sensitivity.shape != tank_noise.shape or len(sensitivity) == 0:
        raise ModelError("the oscillator needs one tank noise figure for each kick")
    if np.any(tank_noise < 0):
        raise ModelError("a tank noise figure is negative")
    return float(np.mean(sensitivity ** 2 * tank_noise))


# filter fit

def fit_filter(f, z):
    f = np.asarray(f, dtype=float)
    z = np.asarray(z, dtype=complex)
    w = 2 * np.pi * f
    total = 1.0 / (w[0] * abs(z[0]))
    c2_guess = min(1.0 / (w[-1] * abs(z[-1])), 0.5 * total)
    guess = np.log([abs(z[len(z) // 2]) * 2, total - c2_guess, c2_guess])

    def residual(x):
        r, c1, c2 = np.exp(x)
        error = (filter_impedance(1j * w, r, c1, c2) - z) / np.abs(z)
        return np.concatenate([error.real, error.imag])
    result = optimize.least_squares(residual, guess, x_scale=1.0, xtol=1e-14, ftol=1e-14)
    r, c1, c2 = np.exp(result.x)
    worst_error = float(np.max(np.abs(residual(result.x))))
    return r, c1, c2, worst_error


# lock points

def lock_point(points, target, what):
    # a quadratic through the points within 0.1 V of the crossing (at least the three nearest)
    # gives the lock point and its slope, so that scatter between neighbouring points is smoothed
    points = sorted(points)
    tunes = np.array([p[0] for p in points])
    frequencies = np.array([p[1] for p in points])
    if len(points) < 3:
        raise ModelError(f"{what}: {len(points)} tuning points, 3 needed")
    if np.any(np.diff(tunes) < 0) or frequencies[-1] <= frequencies[0]:
        raise ModelError(f"{what}: the tuning curve does not rise with vtune")
    if not frequencies.min() <= target <= frequencies.max():
        raise ModelError(f"{what}: {target / 1e9:.4f} GHz lies outside the measured "
                         f"{frequencies.min() / 1e9:.4f} to {frequencies.max() / 1e9:.4f} GHz")
    crossings = []
    for i in range(len(points) - 1):
        f0, f1 = frequencies[i] - target, frequencies[i + 1] - target
        if f0 == 0:
            crossings.append(tunes[i])
        elif f0 * f1 < 0:
            crossings.append(tunes[i] + (tunes[i + 1] - tunes[i]) * f0 / (f0 - f1))
    if frequencies[-1] == target:
        crossings.append(tunes[-1])
    centre = float(np.median(crossings))

    distance = np.abs(tunes - centre)
    reach = max(0.1, np.sort(distance)[2])
    near = distance <= reach + 1e-12
    a2, a1, a0 = np.polyfit(tunes[near] - centre, frequencies[near], 2)
    offset = 0.0
    for _ in range(20):
        slope = 2 * a2 * offset + a1
        if slope <= 0:
            break
        offset -= (a2 * offset ** 2 + a1 * offset + a0 - target) / slope
    if abs(offset) > reach or 2 * a2 * offset + a1 <= 0:
        raise ModelError(f"{what}: the tuning curve has no rising slope near {centre:.3f} V")
    return centre + offset, float(2 * a2 * offset + a1)


def held_lock_point(points, target, what):
    # runs with vtune held on either side of the lock point: the line through the two neighbouring
    # points that bracket it gives the gain and the lock point. without a bracketing pair the end
    # pair nearer the target serves, if the lock point lies within one step of it.
    if (not isinstance(points, list) or len(points) < 2
            or not all(isinstance(p, list) and len(p) == 2 for p in points)):
        raise ModelError(f"{what}: two or more held (vtune, frequency) points needed")
    points = sorted((finite(p[0], f"{what} vtune"), finite(p[1], f"{what} frequency")) for p in points)
    pair = points[-2:] if target > points[-1][1] else points[:2]
    for a, b in zip(points, points[1:]):
        if (a[1] - target) * (b[1] - target) <= 0:
            pair = [a, b]
    (v0, f0), (v1, f1) = pair
    if v1 <= v0 or f1 <= f0:
        raise ModelError(f"{what}: the held frequencies do not rise with vtune")
    kvco = (f1 - f0) / (v1 - v0)
    vtune = v0 + (target - f0) / kvco
    step = v1 - v0
    if not v0 - step <= vtune <= v1 + step:
        raise ModelError(f"{what}: the lock point {vtune:.3f} V lies more than a step from the held runs "
                         f"at {v0:.3f} and {v1:.3f} V")
    return vtune, kvco


def window_margin(vtune, vcc):
    return min(vtune - WINDOW_MARGIN_V, vcc - WINDOW_MARGIN_V - vtune)


# lock time

def read_package(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as problem:
        raise ModelError(f"package {path}: {problem}") from None
    found = {}
    for match in re.finditer(r"localparam\s+int\s+(\w+)\s*=\s*([^;]*);", text):
        name, value = match.groups()
        if not re.fullmatch(r"\s*\d+\s*", value):
            raise ModelError(f"package {path}: {name} is '{value.strip()}', not a whole number")
        found[name] = int(value)
    return found


def calibration_cycles(package):
    needed = ("START_SETTLE", "TRIM_BITS", "TRIM_SETTLE", "TRIM_STEP_EXP", "TRIM_FINAL_EXP",
              "BAND_BITS", "BAND_SETTLE", "BAND_STEP_EXP", "BAND_FINAL_EXP", "LOCK_REF_CYCLES")
    for name in needed:
        if name not in package:
            raise ModelError(f"the package has no {name}")
    p = package
    steps = {
        "settle": p["START_SETTLE"],
        "trim": p["TRIM_BITS"] * (p["TRIM_SETTLE"] + 2 ** p["TRIM_STEP_EXP"])
        + p["TRIM_SETTLE"] + 2 ** p["TRIM_FINAL_EXP"],
        "band": p["BAND_BITS"] * (p["BAND_SETTLE"] + 2 ** p["BAND_STEP_EXP"])
        + 2 * (p["BAND_SETTLE"] + 2 ** p["BAND_FINAL_EXP"]),
        "handshakes": HANDSHAKE_CYCLES * (p["TRIM_BITS"] + 1 + p["BAND_BITS"] + 2),
    }
    return steps


def acquisition_cycles(params, window=LOCK_WINDOW_S, limit=20000):
    params = dict(params, cycles=limit)
    errors = step.simulate(params) - params["offset_s"]
    outside = np.nonzero(np.abs(errors) > window)[0]
    if len(outside) and outside[-1] >= limit - 100:
        raise ModelError(f"the loop does not settle within {window * 1e12:.0f} ps in {limit} cycles")
    # the detector's charge follows the lead only within a reference period, past which it slips
    reach = float(np.max(np.abs(errors + params["offset_s"])))
    if reach >= 1.0 / params["fref_hz"]:
        raise ModelError(f"the phase error reaches {reach * 1e12:.0f} ps, a whole reference period, "
                         f"where the detector slips a cycle and the linear model no longer holds")
    return (int(outside[-1]) + 1 if len(outside) else 0), float(np.max(np.abs(errors)))


# the whole model

def load_loop(figures):
    # what the loop's dynamics need: the pump's charge gain and offset, the filter, the delays and
    # the held lock points
    if not isinstance(figures, dict):
        raise ModelError("the block figures must be a JSON object")
    pump = field(figures, "pump", "the block figures")
    filt = field(figures, "filter", "the block figures")
    delay = field(figures, "delay_s", "the block figures")
    model = {
        "corner": str(field(figures, "corner", "the block figures")),
        "vcc": positive(field(figures, "vcc_v", "the block figures"), "vcc_v"),
        "n": positive(field(figures, "divide", "the block figures"), "divide"),
        # the detector gain is the pump's net charge per second of lead, measured with the chip's
        # edges; the shifters stretch the UP/DN width difference, so it may exceed the DC current
        "icp": positive(field(pump, "charge_gain_a", "pump"), "pump charge_gain_a"),
        "offset": finite(field(pump, "offset_s", "pump"), "pump offset_s"),
        "delay": positive(field(delay, "chain", "delay_s"), "chain delay")
        + positive(field(delay, "pump", "delay_s"), "pump delay"),
    }

    frequencies = series(field(filt, "frequency_hz", "filter"), "filter frequency_hz")
    for name in ("tune", "cell"):
        real = series(field(filt, f"{name}_re", "filter"), f"filter {name}_re", len(frequencies))
        imag = series(field(filt, f"{name}_im", "filter"), f"filter {name}_im", len(frequencies))
        model[f"{name}_fit"] = fit_filter(frequencies, real + 1j * imag)
    model["r"], model["c1"], model["c2"], _ = model["tune_fit"]

    references = series(field(figures, "references_hz", "the block figures"), "references_hz")
    bands = series(field(figures, "bands", "the block figures"), "bands", len(references))
    held = field(figures, "held", "the block figures")
    if not isinstance(held, list) or len(held) != len(references):
        raise ModelError(f"the block figures need one held pair for each of the {len(references)} references")
    points = []
    for reference, band, pair in zip(references, bands, held):
        what = f"band {int(band)} at {reference / 1e6:.2f} MHz"
        if (finite(field(pair, "reference_hz", "a held pair"), "held reference_hz") != reference
                or field(pair, "band", "a held pair") != int(band)):
            raise ModelError(f"{what}: the held pair is of another reference or band")
        vtune, kvco = held_lock_point(field(pair, "points", "a held pair"), model["n"] * reference, what)
        points.append({"reference": reference, "band": int(band), "vtune": vtune, "kvco": kvco})
    model["points"] = points
    return model


def load_figures(figures):
    model = load_loop(figures)
    load_sources(figures, model)
    load_oscillator(figures, model)
    return model


def load_sources(figures, model):
    # every source but the oscillator's tank, which needs the kick waveforms
    pump = field(figures, "pump", "the block figures")
    osc = field(figures, "oscillator", "the block figures")
    model["icp_dc"] = positive(field(pump, "icp_a", "pump"), "pump icp_a")
    model["on_time"] = positive(field(pump, "on_time_s", "pump"), "pump on_time_s")
    model["pump_noise_f"] = series(field(pump, "noise_hz", "pump"), "pump noise_hz")
    model["pump_noise"] = series(field(pump, "noise_a_rthz", "pump"), "pump noise_a_rthz",
                                 len(model["pump_noise_f"])) ** 2

    # the ramped tuning curves give each lock point a second reading, for comparison only
    curves = field(figures, "curves", "the block figures")
    for point in model["points"]:
        key = str(point["band"])
        what = f"band {key} at {point['reference'] / 1e6:.2f} MHz"
        curve = field(curves, key, "curves")
        pairs = [(finite(p[0], f"band {key} vtune"), finite(p[1], f"band {key} frequency"))
                 for p in curve if isinstance(p, list) and len(p) == 2]
        if len(pairs) != len(curve):
            raise ModelError(f"band {key}: a tuning point is not a (vtune, frequency) pair")
        point["ramp_vtune"], point["ramp_kvco"] = lock_point(pairs, model["n"] * point["reference"], what)

    model["fvco"] = model["n"] * 500e6
    model["bias_noise_f"] = series(field(osc, "bias_noise_hz", "oscillator"), "oscillator bias_noise_hz")
    model["bias_noise"] = series(field(osc, "bias_fm_hz2_hz", "oscillator"), "oscillator bias_fm_hz2_hz",
                                 len(model["bias_noise_f"]))
    if np.any(np.diff(model["bias_noise_f"]) <= 0) or np.any(model["bias_noise_f"] <= 0):
        raise ModelError("the bias lines' noise frequencies must be positive and rising")
    if np.any(model["bias_noise"] <= 0):
        raise ModelError("a bias line noise figure is not positive")
    model["edges"] = load_edges(field(figures, "edges", "the block figures"), model["icp_dc"] / model["icp"])


def load_oscillator(figures, model):
    osc = field(figures, "oscillator", "the block figures")
    f0, positions, sensitivity = impulse_sensitivity(
        *load_wave(field(osc, "unkicked", "oscillator"), 3),
        *load_wave(field(osc, "kicked", "oscillator"), 1),
        series(field(osc, "kick_times_s", "oscillator"), "kick_times_s"),
        field(osc, "kick_charge_c", "oscillator"),
        positive(field(osc, "kick_width_s", "oscillator"), "kick_width_s"))
    tank = series(field(osc, "tank_noise_a2_hz", "oscillator"), "tank_noise_a2_hz", len(sensitivity))
    model["oscillator_f0"] = f0
    model["isf_positions"] = positions
    model["isf"] = sensitivity
    model["oscillator_coefficient"] = oscillator_density(sensitivity, tank)


def load_edges(edges, end_ratio):
    # every stage of a cell's edge, inner or output, referred to the output's edge one to one. the
    # end of a pump pulse moves the pump's DC current for its jitter, where the loop reads a lead
    # through the charge gain, so an end's jitter is scaled by the DC current over the charge gain.
    if not isinstance(edges, list) or not edges:
        raise ModelError("the block figures hold no edges")
    loaded = []
    for edge in edges:
        name = str(field(edge, "name", "an edge"))
        group = field(edge, "group", f"edge {name}")
        if group not in EDGE_SOURCES:
            raise ModelError(f"edge {name} has the unknown group {group!r}")
        kind = field(edge, "kind", f"edge {name}")
        if kind not in EDGE_KINDS:
            raise ModelError(f"edge {name} is of the unknown kind {kind!r}")
        if kind == "end" and group not in PULSE_SOURCES:
            raise ModelError(f"edge {name}: only the pump's pulses have ends, not the {group} group")
        sigma = edge_jitter_s(*(field(edge, key, f"edge {name}") for key in
                                ("noise_a2_hz", "load_current_a", "self_capacitance_f", "swing_v", "slope_v_s",
                                 "conductance_s")))
        scale = positive(end_ratio, "DC current over charge gain") if kind == "end" else 1.0
        loaded.append({"name": name, "group": group, "kind": kind, "sigma": sigma * scale,
                       "rate": positive(field(edge, "rate_hz", f"edge {name}"), f"edge {name} rate_hz")})
    for group in EDGE_SOURCES:
        if not any(e["group"] == group for e in loaded):
            raise ModelError(f"no edge of the {group} group")
    return loaded


def log_interpolate(f, known_f, known):
    # straight lines in log-log between the figures, held flat beyond the ends
    return np.exp(np.interp(np.log(f), np.log(known_f), np.log(known)))


def loop_at(model, point):
    return {"icp": model["icp"], "kvco": point["kvco"], "r": model["r"], "c1": model["c1"],
            "c2": model["c2"], "n": model["n"], "delay": model["delay"]}


def noise_by_source(model, point, f):
    loop = loop_at(model, point)
    gain = open_loop(f, loop)
    tracking = np.abs(gain / (1 + gain)) ** 2
    error = np.abs(1 / (1 + gain)) ** 2
    fvco = model["n"] * point["reference"]
    period = 1.0 / point["reference"]
    w = 2 * np.pi * f

    densities = {}
    densities["oscillator"] = model["oscillator_coefficient"] / w ** 2 / (2 * np.pi * fvco) ** 2 * error

    # frequency noise of the bias lines in Hz^2/Hz, to phase as S_f / f^2
    bias_fm = log_interpolate(f, model["bias_noise_f"], model["bias_noise"])
    densities["bias"] = bias_fm / f ** 2 / (2 * np.pi * fvco) ** 2 * error

    pump_current = log_interpolate(f, model["pump_noise_f"], model["pump_noise"])
    duty = model["on_time"] / period
    densities["pump"] = pump_current * duty * (period / model["icp"]) ** 2 * tracking

    r, c1, c2 = model["r"], model["c1"], model["c2"]
    s = 1j * w
    to_vtune = np.abs(1 / (s * c2 * (r + 1 / (s * c1) + 1 / (s * c2)))) ** 2
    densities["resistor"] = (4 * BOLTZMANN * model["temperature_k"] * r * to_vtune
                             * (point["kvco"] / f) ** 2 / (2 * np.pi * fvco) ** 2 * error)

    for group in LOOP_EDGE_SOURCES:
        white = sum(sampled_white(e["sigma"], e["rate"]) for e in model["edges"] if e["group"] == group)
        densities[group] = white * tracking
    white = sum(sampled_white(e["sigma"], e["rate"]) for e in model["edges"] if e["group"] == OUTPUT_SOURCE)
    densities[OUTPUT_SOURCE] = np.full_like(f, white)

    reference_phase = 2 * 10 ** (REFERENCE_FLOOR_DBC / 10)
    floor = reference_phase / (2 * np.pi * point["reference"]) ** 2 * tracking
    return densities, floor


def evaluate(model, package, noise=True):
    f = band_grid()
    results = []
    for point in model["points"]:
        loop = loop_at(model, point)
        bandwidth = unity_gain_hz(loop)
        result = {"point": point, "bandwidth": bandwidth, "margin": phase_margin_deg(loop, bandwidth),
                  "closed": closed_loop_3db_hz(loop)}
        if noise:
            densities, floor = noise_by_source(model, point, f)
            variances = {name: integrate(f, densities[name]) for name in SOURCES}
            result.update({
                "variances": variances,
                "jitter": rms_ps(sum(variances.values())),
                "floor": rms_ps(integrate(f, floor)),
                "densities": densities,
                "floor_density": floor,
            })
        results.append(result)

    steps = calibration_cycles(package)
    clock = CLOCK_DIVIDE / LOWEST_REFERENCE_HZ
    # the close state lets go of hold at whatever phase the two edges have, so each lock point is
    # acquired from no phase error and from half a reference period either way, and the slowest counts
    acquisitions = []
    for result in results:
        point = result["point"]
        half_period = 0.5 / point["reference"]
        for phase0 in ACQUISITION_STARTS:
            params = {"kvco_hz_per_v": point["kvco"], "icp_a": model["icp"], "r_ohm": model["r"],
                      "c1_f": model["c1"], "c2_f": model["c2"], "n": model["n"], "fref_hz": point["reference"],
                      "delay_s": model["delay"], "offset_s": model["offset"], "phase0_s": phase0 * half_period,
                      "dv0_v": model["vcc"] / 2 - point["vtune"], "cycles": 1}
            cycles, peak = acquisition_cycles(params)
            acquisitions.append((cycles / point["reference"], peak, point, phase0 * half_period))
    acquisition, peak, slowest, start = max(acquisitions, key=lambda a: a[0])
    detection = package["LOCK_REF_CYCLES"] / LOWEST_REFERENCE_HZ + SYNCHRONISER_CYCLES * clock
    lock_time = sum(steps.values()) * clock + acquisition + detection
    return {"results": results, "steps": steps, "clock": clock, "acquisition": acquisition,
            "acquisition_peak": peak, "acquisition_point": slowest, "acquisition_start": start,
            "detection": detection, "lock_time": lock_time, "grid": f}


def report(model, outcome, power_w=None):
    # without noise results (the dynamics alone) the report holds the loop's figures only
    results = outcome["results"]
    noise = all("jitter" in r for r in results)
    lines = []
    bandwidths = [r["bandwidth"] / 1e6 for r in results]
    margins = [r["margin"] for r in results]
    closed = [r["closed"] / 1e6 for r in results]
    margins_v = [window_margin(r["point"]["vtune"], model["vcc"]) for r in results]

    lines.append(f"bw_min_mhz = {worst(bandwidths, 'min'):.4f}")
    lines.append(f"bw_max_mhz = {worst(bandwidths, 'max'):.4f}")
    lines.append(f"pm_min_deg = {worst(margins, 'min'):.3f}")
    if noise:
        jitters = [r["jitter"] for r in results]
        worst_jitter = max(results, key=lambda r: r["jitter"])
        lines.append(f"jitter_ps = {worst(jitters, 'max'):.5f}")
        if power_w is not None:
            lines.append(f"fom_db = {figure_of_merit_db(worst(jitters, 'max') * 1e-12, power_w):.2f}")
    lines.append(f"vtune_margin_v = {worst(margins_v, 'min'):.4f}")
    lines.append(f"lock_time_us = {outcome['lock_time'] * 1e6:.4f}")
    lines.append(f"closed_3db_min_mhz = {worst(closed, 'min'):.4f}")
    lines.append(f"closed_3db_max_mhz = {worst(closed, 'max'):.4f}")
    if noise:
        for name in SOURCES:
            lines.append(f"jitter_{name}_fs = {math.sqrt(worst_jitter['variances'][name]) * 1e15:.3f}")
        lines.append(f"reference_floor_fs = {worst_jitter['floor'] * 1e3:.3f}")
    lines.append(f"kvco_lock_mhz_v_min = {min(r['point']['kvco'] for r in results) / 1e6:.2f}")
    lines.append(f"kvco_lock_mhz_v_max = {max(r['point']['kvco'] for r in results) / 1e6:.2f}")
    lines.append(f"detector_gain_ua = {model['icp'] * 1e6:.2f}")
    if noise:
        lines.append(f"detector_gain_ratio = {model['icp'] / model['icp_dc']:.3f}")
    lines.append(f"r_kohm = {model['r'] / 1e3:.4f}")
    lines.append(f"c1_pf = {model['c1'] * 1e12:.4f}")
    lines.append(f"c2_pf = {model['c2'] * 1e12:.4f}")
    lines.append(f"filter_fit_error_pct = {model['tune_fit'][3] * 100:.3f}")
    lines.append(f"loop_delay_ps = {model['delay'] * 1e12:.2f}")
    if noise:
        lines.append(f"oscillator_free_dbc_1mhz = {10 * math.log10(model['oscillator_coefficient'] / (2 * math.pi * 1e6) ** 2 / 2):.2f}")
        bias_1mhz = log_interpolate(np.array([1e6]), model["bias_noise_f"], model["bias_noise"])[0]
        lines.append(f"bias_free_dbc_1mhz = {10 * math.log10(bias_1mhz / 1e6 ** 2 / 2):.2f}")
    lines.append(f"acquisition_us = {outcome['acquisition'] * 1e6:.4f}")

    if noise:
        lines.append("# estimate: random jitter from the model's noise sources, 10 kHz to 100 MHz at the I/Q output")
        lines.append(f"# worst jitter at reference {worst_jitter['point']['reference'] / 1e6:.2f} MHz, "
                     f"band {worst_jitter['point']['band']}")
        lines.append(f"# reference source taken as noiseless; its {REFERENCE_FLOOR_DBC:.0f} dBc/Hz floor at 500 MHz "
                     f"would add {worst_jitter['floor'] * 1e3:.1f} fs, reported apart from jitter_ps")
    if noise:
        for edge in model["edges"]:
            lines.append(f"# edge {edge['name']} ({edge['group']}, {edge['kind']}): {edge['sigma'] * 1e15:.2f} fs "
                         f"at {edge['rate'] / 1e6:.1f} MHz")
    lines.append(f"# filter cell alone: R {model['cell_fit'][0] / 1e3:.3f} kohm, C1 {model['cell_fit'][1] * 1e12:.3f} pF, "
                 f"C2 {model['cell_fit'][2] * 1e12:.3f} pF")
    for r in results:
        p = r["point"]
        line = (f"# reference {p['reference'] / 1e6:7.2f} MHz band {p['band']:2d} vtune {p['vtune']:.4f} V "
                f"Kvco {p['kvco'] / 1e6:6.1f} MHz/V bandwidth {r['bandwidth'] / 1e6:.3f} MHz "
                f"margin {r['margin']:.2f} deg -3 dB {r['closed'] / 1e6:.3f} MHz")
        if noise:
            line += f" jitter {r['jitter'] * 1e3:.1f} fs"
        if "ramp_vtune" in p:
            line += f" (ramp: vtune {p['ramp_vtune']:.4f} V, Kvco {p['ramp_kvco'] / 1e6:.1f} MHz/V)"
        lines.append(line)
    steps = outcome["steps"]
    slowest = outcome["acquisition_point"]
    lines.append(f"# lock time at {LOWEST_REFERENCE_HZ / 1e6:.1f} MHz (clk {outcome['clock'] * 1e9:.3f} ns): "
                 + ", ".join(f"{name} {cycles} cycles" for name, cycles in steps.items())
                 + f", acquisition {outcome['acquisition'] * 1e6:.3f} us, detection {outcome['detection'] * 1e6:.3f} us")
    lines.append(f"# acquisition starts with vtune at vmid, from no phase error and from half a reference period "
                 f"either way, and ends when the error stays within {LOCK_WINDOW_S * 1e12:.0f} ps; slowest at "
                 f"reference {slowest['reference'] / 1e6:.2f} MHz from {outcome['acquisition_start'] * 1e12:+.0f} ps "
                 f"({(model['vcc'] / 2 - slowest['vtune']) * 1e3:.0f} mV from its lock point, peak error "
                 f"{outcome['acquisition_peak'] * 1e12:.0f} ps)")
    return lines


def write_spectrum(path, outcome, model):
    worst_result = max(outcome["results"], key=lambda r: r["jitter"])
    fout = model["n"] * worst_result["point"]["reference"] / OUTPUT_DIVIDE
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz"] + [f"{name}_dbc_hz" for name in SOURCES] + ["total_dbc_hz", "reference_floor_dbc_hz"])
        total = sum(worst_result["densities"][name] for name in SOURCES)
        for i, f in enumerate(outcome["grid"]):
            if i % 20:
                continue
            row = [f"{f:.6e}"]
            row += [f"{time_to_dbc(fout, worst_result['densities'][name][i]):.3f}" for name in SOURCES]
            row.append(f"{time_to_dbc(fout, total[i]):.3f}")
            row.append(f"{time_to_dbc(fout, worst_result['floor_density'][i]):.3f}")
            writer.writerow(row)


def main(argv):
    parser = argparse.ArgumentParser(description="phase-domain model of the synthesiser")
    parser.add_argument("figures")
    parser.add_argument("--package", required=True)
    parser.add_argument("--spectrum")
    parser.add_argument("--temperature", type=float)
    parser.add_argument("--power-mw", type=float, help="power at tt from both supplies and the logic")
    parser.add_argument("--dynamics", action="store_true",
                        help="bandwidth, margin and lock time alone, from the pump, filter, delays and held lock points")
    args = parser.parse_args(argv[1:])
    if args.dynamics and (args.spectrum or args.power_mw is not None):
        parser.error("--dynamics gives no noise, so neither --spectrum nor --power-mw")
    try:
        with open(args.figures) as handle:
            figures = json.load(handle)
        if args.dynamics:
            model = load_loop(figures)
        else:
            model = load_figures(figures)
            temperature = figures.get("temperature_c") if args.temperature is None else args.temperature
            model["temperature_k"] = finite(temperature, "temperature") + 273.15
        outcome = evaluate(model, read_package(args.package), noise=not args.dynamics)
        power = None if args.power_mw is None else finite(args.power_mw, "power") * 1e-3
        lines = report(model, outcome, power)
        if args.spectrum:
            write_spectrum(args.spectrum, outcome, model)
    except (OSError, json.JSONDecodeError, ModelError, step.ParameterError) as problem:
        print(f"pll_model: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
