import contextlib
import copy
import csv
import io
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

import numpy as np
from scipy import optimize

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))

import pll_model  # noqa: E402
import step  # noqa: E402

ICP = 300e-6
KVCO = 300e6
N = 32
R = 9e3
C1 = 17.7e-12


def second_order(delay=1e-15):
    return {"icp": ICP, "kvco": KVCO, "r": R, "c1": C1, "c2": 1e-20, "n": N, "delay": delay}


def closed_form():
    a = ICP * KVCO / (N * C1)
    b = R * C1
    wu = math.sqrt((a * a * b * b + math.sqrt(a ** 4 * b ** 4 + 4 * a * a)) / 2)
    wn = math.sqrt(a)
    zeta = b * wn / 2
    w3 = wn * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    return wu / (2 * math.pi), math.degrees(math.atan(wu * b)), w3 / (2 * math.pi)


class Loop(unittest.TestCase):
    def test_unity_gain_and_margin_of_a_second_order_loop(self):
        bandwidth, margin, _ = closed_form()
        loop = second_order()
        self.assertAlmostEqual(pll_model.unity_gain_hz(loop) / bandwidth, 1.0, places=6)
        self.assertAlmostEqual(pll_model.phase_margin_deg(loop), margin, places=3)

    def test_closed_loop_3db_of_a_second_order_loop(self):
        _, _, corner = closed_form()
        self.assertAlmostEqual(pll_model.closed_loop_3db_hz(second_order()) / corner, 1.0, places=6)

    def test_delay_takes_its_phase_at_crossover(self):
        bandwidth, margin, _ = closed_form()
        loop = second_order(delay=1e-9)
        self.assertAlmostEqual(pll_model.unity_gain_hz(loop) / bandwidth, 1.0, places=6)
        self.assertAlmostEqual(pll_model.phase_margin_deg(loop), margin - 360 * bandwidth * 1e-9, places=3)

    def test_third_pole_lowers_the_margin(self):
        loop = dict(second_order(), c2=1.1e-12)
        self.assertLess(pll_model.phase_margin_deg(loop), closed_form()[1] - 5)


class Noise(unittest.TestCase):
    def test_flat_density(self):
        f = pll_model.band_grid()
        self.assertAlmostEqual(pll_model.integrate(f, np.full_like(f, 3e-30)) / (3e-30 * (1e8 - 1e4)), 1.0, places=9)

    def test_falling_density(self):
        f = pll_model.band_grid()
        expected = 2e-20 * (1 / 1e4 - 1 / 1e8)
        self.assertAlmostEqual(pll_model.integrate(f, 2e-20 / f ** 2) / expected, 1.0, places=5)

    def test_phase_noise_floor_to_jitter(self):
        # -110 dBc/Hz flat at 8 GHz over the band is 0.889 ps
        f = pll_model.band_grid()
        level = 10 ** (-110 / 10)
        time_density = 2 * level / (2 * math.pi * 8e9) ** 2
        self.assertAlmostEqual(pll_model.time_to_dbc(8e9, time_density), -110.0, places=9)
        self.assertAlmostEqual(pll_model.rms_ps(pll_model.integrate(f, np.full_like(f, time_density))),
                               0.88965, places=4)

    def test_sampled_white_holds_the_sample_variance(self):
        sigma = 50e-15
        self.assertAlmostEqual(pll_model.sampled_white(sigma, 500e6) * 250e6 / sigma ** 2, 1.0, places=12)

    def test_edge_jitter(self):
        # 1e-22 A^2/Hz over a 20 ps edge, driven by 0.4 mA into the load and 10 fF at 60 V/ns:
        # sqrt(1e-22 * 20e-12 / 2) / 1e-3 = 31.6 fs
        sigma = pll_model.edge_jitter_s(1e-22, -0.4e-3, 10e-15, 1.2, 6e10)
        self.assertAlmostEqual(sigma / 31.6228e-15, 1.0, places=4)
        self.assertEqual(pll_model.edge_jitter_s(1e-22, 0.4e-3, 10e-15, 1.2, -6e10), sigma)
        self.assertAlmostEqual(pll_model.edge_jitter_s(1e-22, 1e-3, 0.0, 1.2, 6e10) / sigma, 1.0, places=9)

    def test_edge_jitter_leaks_through_the_conductance(self):
        # 10 fF own at 60 V/ns is 0.6 mA; 74.536 fs without a leak. 50 uS gives tau = 200 ps over a
        # 20 ps edge: times sqrt((1 - exp(-0.2)) / 0.2) = 0.952022. -50 uS regenerates: times
        # sqrt((exp(0.2) - 1) / 0.2) = 1.052148
        for conductance, expected in ((0.0, 74.536e-15), (50e-6, 70.960e-15), (-50e-6, 78.423e-15)):
            sigma = pll_model.edge_jitter_s(2e-22, 0.0, 10e-15, 1.2, 6e10, conductance)
            self.assertAlmostEqual(sigma / expected, 1.0, places=4, msg=str(conductance))

    def test_edge_jitter_refuses_a_dead_edge(self):
        with self.assertRaises(pll_model.ModelError):
            pll_model.edge_jitter_s(1e-22, 0.0, 0.0, 1.2, 6e10)
        with self.assertRaises(pll_model.ModelError):
            pll_model.edge_jitter_s(float("nan"), 1e-3, 0.0, 1.2, 6e10)
        with self.assertRaises(pll_model.ModelError):
            pll_model.edge_jitter_s(1e-22, 1e-3, -1e-15, 1.2, 6e10)

    def test_negative_density_fails(self):
        f = pll_model.band_grid(points=11)
        with self.assertRaises(pll_model.ModelError):
            pll_model.integrate(f, -np.ones_like(f))


class Worst(unittest.TestCase):
    def test_both_orders(self):
        for values in ([3.2, 1.5, 2.0], [2.0, 1.5, 3.2][::-1], [1.5, 3.2]):
            self.assertEqual(pll_model.worst(values, "min"), 1.5)
            self.assertEqual(pll_model.worst(values, "max"), 3.2)
            self.assertEqual(pll_model.worst(values[::-1], "min"), 1.5)
            self.assertEqual(pll_model.worst(values[::-1], "max"), 3.2)

    def test_window_margin_takes_the_nearer_end(self):
        self.assertAlmostEqual(pll_model.window_margin(1.0, 3.3), 0.4)
        self.assertAlmostEqual(pll_model.window_margin(2.5, 3.3), 0.2)
        margins = [pll_model.window_margin(v, 3.3) for v in (1.0, 2.5)]
        self.assertAlmostEqual(pll_model.worst(margins, "min"), 0.2)
        self.assertAlmostEqual(pll_model.worst(margins[::-1], "min"), 0.2)

    def test_garbled_values(self):
        with self.assertRaises(pll_model.ModelError):
            pll_model.worst([], "min")
        with self.assertRaises(pll_model.ModelError):
            pll_model.worst([1.0, "2"], "max")
        with self.assertRaises(pll_model.ModelError):
            pll_model.worst([1.0], "mean")


class LockPoint(unittest.TestCase):
    def test_straight_curve(self):
        points = [(v, 16e9 + 300e6 * (v - 1.65)) for v in (1.2, 1.5, 1.8, 2.1)]
        vtune, kvco = pll_model.lock_point(points, 16.03e9, "test")
        self.assertAlmostEqual(vtune, 1.75, places=6)
        self.assertAlmostEqual(kvco / 300e6, 1.0, places=6)

    def test_slope_differs_on_each_side(self):
        points = [(1.25, 16e9 - 80e6), (1.65, 16e9), (2.05, 16e9 + 160e6)]
        self.assertLess(pll_model.lock_point(points, 15.96e9, "test")[1],
                        pll_model.lock_point(points, 16.08e9, "test")[1])

    def test_scattered_points_are_smoothed(self):
        tunes = np.linspace(1.0, 2.0, 41)
        scatter = 2e6 * np.where(np.arange(41) % 2, 1.0, -1.0)
        points = list(zip(tunes, 16e9 + 300e6 * (tunes - 1.5) + scatter))
        vtune, kvco = pll_model.lock_point(points, 16.0e9, "test")
        self.assertAlmostEqual(vtune, 1.5, delta=0.01)
        self.assertAlmostEqual(kvco / 300e6, 1.0, delta=0.05)

    def test_target_outside_or_falling_curve_fails(self):
        points = [(1.2, 15.9e9), (1.6, 16.0e9), (2.0, 16.1e9)]
        with self.assertRaises(pll_model.ModelError):
            pll_model.lock_point(points, 16.2e9, "test")
        with self.assertRaises(pll_model.ModelError):
            pll_model.lock_point([(1.2, 16.1e9), (1.6, 16.0e9), (2.0, 15.9e9)], 16.0e9, "test")


class Filter(unittest.TestCase):
    def test_fit_recovers_the_elements(self):
        f = np.logspace(4, 9, 51)
        z = pll_model.filter_impedance(2j * np.pi * f, 9.1e3, 17.3e-12, 1.4e-12)
        r, c1, c2, error = pll_model.fit_filter(f, z)
        self.assertAlmostEqual(r / 9.1e3, 1.0, places=5)
        self.assertAlmostEqual(c1 / 17.3e-12, 1.0, places=5)
        self.assertAlmostEqual(c2 / 1.4e-12, 1.0, places=5)
        self.assertLess(error, 1e-6)


class Package(unittest.TestCase):
    def test_the_logic_package_gives_the_step_table(self):
        package = pll_model.read_package(os.path.join(ROOT, "rtl", "pll_ctrl_pkg.sv"))
        steps = pll_model.calibration_cycles(package)
        self.assertEqual(steps, {"settle": 64, "trim": 568, "band": 1120, "handshakes": 65})

    def test_garbled_package_fails(self):
        with self.assertRaises(pll_model.ModelError):
            pll_model.read_package(os.path.join(HERE, "cases", "package_garbled.sv"))
        with self.assertRaises(pll_model.ModelError):
            pll_model.calibration_cycles({"START_SETTLE": 64})
        with self.assertRaises(pll_model.ModelError):
            pll_model.read_package(os.path.join(HERE, "cases", "no_such_package.sv"))


def synthetic_kicks(directory, shift_of):
    f0 = 16e9
    period = 1 / f0
    kicks = [2e-9 + j * (5 + 1 / 24) * period for j in range(24)]
    t = np.arange(0, kicks[-1] + 6 * period, period / 200)
    phase = np.zeros_like(t)
    expected = []
    for when in kicks:
        position = ((when + 0.75e-12) * f0) % 1.0
        shift = shift_of(position)
        expected.append((position, shift))
        phase[t >= when + 0.75e-12] += shift
    free = np.sin(2 * np.pi * f0 * t)
    kicked = np.sin(2 * np.pi * f0 * t + phase)
    paths = []
    for name, columns in (("unkicked", [t, free, t, free / 2, t, -free / 2]), ("kicked", [t, kicked])):
        path = os.path.join(directory, f"{name}.txt")
        np.savetxt(path, np.column_stack(columns))
        paths.append(path)
    return paths, kicks, expected


class Sensitivity(unittest.TestCase):
    def test_known_phase_shifts(self):
        with tempfile.TemporaryDirectory() as directory:
            (free, kicked), kicks, expected = synthetic_kicks(
                directory, lambda x: 4e-3 * math.cos(2 * math.pi * x) + 1e-3)
            f0, positions, sensitivity = pll_model.impulse_sensitivity(
                *pll_model.load_wave(free, 3), *pll_model.load_wave(kicked, 1), kicks, 1e-15, 1.5e-12)
        self.assertAlmostEqual(f0 / 16e9, 1.0, places=6)
        for (position, shift), found, value in zip(expected, positions, sensitivity):
            self.assertAlmostEqual(found, position, places=3)
            self.assertAlmostEqual(value * 1e-15, shift, delta=4e-5)

    def test_oscillator_density(self):
        self.assertAlmostEqual(pll_model.oscillator_density([2e12, -2e12], [1e-23, 3e-23]), 8e1, places=9)
        # the product is averaged, not the factors: (9e24 * 1e-23 + 1e24 * 3e-23) / 2 = 60, where
        # the mean of each would give 5e24 * 2e-23 = 100
        self.assertAlmostEqual(pll_model.oscillator_density([3e12, -1e12], [1e-23, 3e-23]), 60.0, places=9)
        with self.assertRaises(pll_model.ModelError):
            pll_model.oscillator_density([1e12], [1e-23, 1e-23])

    def test_garbled_wave_fails(self):
        with self.assertRaises(pll_model.ModelError):
            pll_model.load_wave(os.path.join(HERE, "cases", "garbled.txt"), 1)


def figures(directory):
    (free, kicked), kicks, _ = synthetic_kicks(directory, lambda x: 4e-3 * math.sin(2 * math.pi * x))
    f = np.logspace(4, 9, 51)
    z = pll_model.filter_impedance(2j * np.pi * f, 9e3, 17.7e-12, 1.4e-12)
    cell = pll_model.filter_impedance(2j * np.pi * f, 9.5e3, 17.2e-12, 1.1e-12)
    curve = [[v, 16e9 + 300e6 * (v - 1.65)] for v in (0.3, 1.0, 1.65, 2.3, 3.0)]
    edge = {"noise_a2_hz": 1e-22, "load_current_a": 1e-3, "self_capacitance_f": 5e-15, "swing_v": 1.2,
            "slope_v_s": 6e10, "rate_hz": 500e6, "kind": "start", "conductance_s": 0.0}
    return {
        "corner": "tt", "vcc_v": 3.3, "temperature_c": 27, "divide": 32, "trim_code": 39,
        "references_hz": [487.5e6, 500e6, 512.5e6], "bands": [8, 8, 8],
        "curves": {"8": curve},
        "held": [{"reference_hz": reference, "band": 8,
                  "points": [[v, 16e9 + 300e6 * (v - 1.65)] for v in (lock - 0.05, lock + 0.05)]}
                 for reference, lock in ((487.5e6, 1.65 - 0.4e9 / 300e6), (500e6, 1.65), (512.5e6, 1.65 + 0.4e9 / 300e6))],
        "pump": {"icp_a": 300e-6, "charge_gain_a": 360e-6, "iup_a": 300e-6, "idn_a": 300e-6, "offset_s": 3e-11, "on_time_s": 4e-10,
                 "noise_hz": [1e4, 1e8], "noise_a_rthz": [1e-11, 1e-12]},
        "filter": {"frequency_hz": list(f), "tune_re": list(z.real), "tune_im": list(z.imag),
                   "cell_re": list(cell.real), "cell_im": list(cell.imag)},
        "delay_s": {"chain": 3e-10, "pump": 2e-10},
        "oscillator": {"band": 8, "vtune_v": 1.65, "kick_charge_c": 1e-15, "kick_times_s": kicks,
                       "kick_width_s": 1.5e-12, "tank_noise_a2_hz": [1e-22] * 24,
                       "bias_noise_hz": [1e4, 1e8], "bias_fm_hz2_hz": [9.0, 4.0],
                       "unkicked": free, "kicked": kicked},
        "edges": [dict(edge, name=group, group=group, rate_hz=8e9 if group == "output" else 500e6)
                  for group in ("reference", "pfd", "shifters", "chain", "output")],
    }


class BlockFigures(unittest.TestCase):
    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.figures = figures(self.directory.name)

    def tearDown(self):
        self.directory.cleanup()

    def test_complete_figures_give_every_row(self):
        model = pll_model.load_figures(self.figures)
        model["temperature_k"] = 300.15
        outcome = pll_model.evaluate(model, pll_model.read_package(os.path.join(ROOT, "rtl", "pll_ctrl_pkg.sv")))
        lines = pll_model.report(model, outcome)
        names = {line.split(" = ")[0] for line in lines if " = " in line}
        for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "jitter_ps", "vtune_margin_v", "lock_time_us"):
            self.assertIn(name, names)
        margin = float([line for line in lines if line.startswith("vtune_margin_v")][0].split(" = ")[1])
        # 512.5 MHz needs 16.4 GHz at 1.65 + 0.4 / 0.3 = 2.983 V, 0.283 V beyond vcc - 0.6
        self.assertAlmostEqual(margin, 3.3 - 0.6 - (1.65 + 0.4e9 / 300e6), places=3)
        lock = float([line for line in lines if line.startswith("lock_time_us")][0].split(" = ")[1])
        self.assertGreater(lock, 1817 * 4 / 487.5e6 * 1e6)

    def test_detector_gain_is_the_charge_gain(self):
        # the pump's charge gain (360 uA) drives the loop; the DC current (300 uA) is printed beside it
        model = pll_model.load_figures(self.figures)
        self.assertEqual(model["icp"], 360e-6)
        self.assertEqual(model["icp_dc"], 300e-6)

    def test_loop_filter_is_the_tuning_port_fit(self):
        # tuning port 9 kohm, 17.7 pF, 1.4 pF against the cell alone 9.5 kohm, 17.2 pF, 1.1 pF
        model = pll_model.load_figures(self.figures)
        for value, expected in zip((model["r"], model["c1"], model["c2"]), (9e3, 17.7e-12, 1.4e-12)):
            self.assertAlmostEqual(value / expected, 1.0, places=5)
        for value, expected in zip(model["cell_fit"][:3], (9.5e3, 17.2e-12, 1.1e-12)):
            self.assertAlmostEqual(value / expected, 1.0, places=5)

    def test_loop_delay_is_chain_and_pump(self):
        # 300 ps through the chain plus 200 ps from refb to up_h
        self.assertAlmostEqual(pll_model.load_figures(self.figures)["delay"], 500e-12, delta=1e-21)

    def test_output_jitter_of_the_figures(self):
        # each edge: sqrt(1e-22 A^2/Hz * (1.2 V / 60 V/ns) / 2) / (1 mA + 5 fF * 60 V/ns) = 24.325 fs;
        # at 8 GHz, unshaped, over 10 kHz to 100 MHz: 24.325 fs * sqrt(2 * (1e8 - 1e4) / 8e9) = 3.846 fs
        model = pll_model.load_figures(self.figures)
        model["temperature_k"] = 300.15
        outcome = pll_model.evaluate(model, pll_model.read_package(os.path.join(ROOT, "rtl", "pll_ctrl_pkg.sv")))
        lines = dict(line.split(" = ") for line in pll_model.report(model, outcome) if " = " in line)
        self.assertAlmostEqual(float(lines["jitter_output_fs"]), 3.846, delta=0.0015)
        self.assertAlmostEqual(float(lines["detector_gain_ratio"]), 1.2, delta=0.0005)

    def test_pump_noise_is_the_squared_density(self):
        # 10 pA/rtHz and 1 pA/rtHz are 1e-22 and 1e-24 A^2/Hz
        np.testing.assert_allclose(pll_model.load_figures(self.figures)["pump_noise"], [1e-22, 1e-24], rtol=1e-12)

    def test_resistor_noise_follows_the_temperature(self):
        # 4kTR with T in kelvin: 105 C against the figures' 27 C gives sqrt(378.15 / 300.15) = 1.1224
        path = os.path.join(self.directory.name, "figures.json")
        with open(path, "w") as handle:
            json.dump(self.figures, handle)
        command = [sys.executable, os.path.join(ROOT, "model", "pll_model.py"), path,
                   "--package", os.path.join(ROOT, "rtl", "pll_ctrl_pkg.sv")]
        found = []
        for extra in ([], ["--temperature", "105"]):
            result = subprocess.run(command + extra, capture_output=True, text=True, check=True)
            lines = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
            found.append(float(lines["jitter_resistor_fs"]))
        self.assertAlmostEqual(found[1] / found[0], math.sqrt(378.15 / 300.15), delta=2e-3)

    def test_missing_figure_fails(self):
        for path in (("pump",), ("pump", "icp_a"), ("pump", "charge_gain_a"), ("oscillator", "tank_noise_a2_hz"), ("oscillator", "bias_fm_hz2_hz"), ("delay_s", "chain"), ("curves", "8")):
            broken = copy.deepcopy(self.figures)
            holder = broken
            for key in path[:-1]:
                holder = holder[key]
            del holder[path[-1]]
            with self.assertRaises(pll_model.ModelError, msg=str(path)):
                pll_model.load_figures(broken)

    def test_garbled_figure_fails(self):
        for key, value in (("icp_a", "300u"), ("icp_a", float("nan")), ("icp_a", -3e-4), ("charge_gain_a", 0.0),
                           ("on_time_s", True)):
            broken = copy.deepcopy(self.figures)
            broken["pump"][key] = value
            with self.assertRaises(pll_model.ModelError, msg=f"{key}={value!r}"):
                pll_model.load_figures(broken)
        broken = copy.deepcopy(self.figures)
        broken["oscillator"]["tank_noise_a2_hz"] = [1e-22] * 23
        with self.assertRaises(pll_model.ModelError):
            pll_model.load_figures(broken)
        for values in ([9.0], [9.0, 0.0], [9.0, -4.0]):
            broken = copy.deepcopy(self.figures)
            broken["oscillator"]["bias_fm_hz2_hz"] = values
            with self.assertRaises(pll_model.ModelError, msg=str(values)):
                pll_model.load_figures(broken)
        broken = copy.deepcopy(self.figures)
        broken["edges"] = [e for e in broken["edges"] if e["group"] != "chain"]
        with self.assertRaises(pll_model.ModelError):
            pll_model.load_figures(broken)

    def test_command_fails_on_a_garbled_file(self):
        path = os.path.join(self.directory.name, "figures.json")
        with open(path, "w") as handle:
            handle.write("{\"corner\": ")
        result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "pll_model.py"), path,
                                 "--package", os.path.join(ROOT, "rtl", "pll_ctrl_pkg.sv")],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("jitter_ps", result.stdout)


# Hand-made model of one corner, with every input distinct where the code chooses between two.
# The expected densities below come from the equations of the model's description, written
# afresh: G = Icp Kvco Z exp(-s tau) / (N s) with Z = (1 + s R C1) / (s (C1 + C2) (1 + s R Cs)).
HAND_F = np.array([1e5, 2e6, 3e7])
HAND_POINT = {"reference": 500e6, "band": 8, "vtune": 1.5, "kvco": 280e6, "ramp_vtune": 1.5, "ramp_kvco": 280e6}


def hand_model():
    edges = [("refbuf1", "reference", 40e-15, 500e6), ("refbuf2", "reference", 30e-15, 500e6),
             ("pfd", "pfd", 50e-15, 500e6), ("shifter", "shifters", 70e-15, 500e6),
             ("div2", "chain", 20e-15, 4e9), ("tspc", "chain", 60e-15, 500e6),
             ("div1", "output", 15e-15, 8e9), ("iqbuf", "output", 25e-15, 8e9)]
    return {"corner": "tt", "vcc": 3.3, "n": 32.0, "icp": 360e-6, "icp_dc": 300e-6, "offset": 30e-12,
            "on_time": 400e-12, "delay": 500e-12, "r": 9e3, "c1": 17.7e-12, "c2": 1.4e-12,
            "temperature_k": 378.15, "oscillator_coefficient": 80.0,
            "tune_fit": (9e3, 17.7e-12, 1.4e-12, 0.0), "cell_fit": (9e3, 17.7e-12, 1.4e-12, 0.0),
            "pump_noise_f": np.array([1e4, 1e8]), "pump_noise": np.array([1e-22, 1e-24]),
            "bias_noise_f": np.array([1e4, 1e6, 1e8]), "bias_noise": np.array([100.0, 1.0, 0.25]),
            "edges": [{"name": n, "group": g, "kind": "start", "sigma": s, "rate": r} for n, g, s, r in edges],
            "points": [dict(HAND_POINT)]}


def hand_gain(f, kvco=280e6, icp=360e-6, r=9e3, c1=17.7e-12, c2=1.4e-12, delay=500e-12, n=32):
    s = 2j * np.pi * f
    cs = c1 * c2 / (c1 + c2)
    z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * cs))
    return icp * kvco * z * np.exp(-s * delay) / (n * s)


HAND_G = hand_gain(HAND_F)
HAND_TRACKING = np.abs(HAND_G / (1 + HAND_G)) ** 2
HAND_ERROR = np.abs(1 / (1 + HAND_G)) ** 2


class NoiseSources(unittest.TestCase):
    def density(self, name):
        densities, _ = pll_model.noise_by_source(hand_model(), dict(HAND_POINT), HAND_F)
        return densities[name]

    def assertDensity(self, name, expected):
        found = self.density(name)
        np.testing.assert_allclose(found, expected, rtol=1e-9, atol=0)

    def test_hand_loop_gain(self):
        # the shaping below rests on G: at 2 MHz, 360 uA * 280 MHz/V / 32 * |Z| / (2 pi 2 MHz) = 2.3122
        self.assertAlmostEqual(abs(HAND_G[1]), 2.3122, delta=5e-4)
        np.testing.assert_allclose(pll_model.open_loop(HAND_F, pll_model.loop_at(hand_model(), HAND_POINT)),
                                   HAND_G, rtol=1e-12)

    def test_oscillator(self):
        # S(f) = 80 /s / (2 pi f)^2 / (2 pi 32 * 500 MHz)^2 * |1 / (1 + G)|^2; far out, at 30 MHz,
        # 80 / (2 pi 3e7)^2 / (2 pi 16e9)^2 = 2.2279e-37 s^2/Hz before the shaping
        expected = 80.0 / (2 * np.pi * HAND_F) ** 2 / (2 * np.pi * 16e9) ** 2 * HAND_ERROR
        self.assertAlmostEqual(expected[2] / HAND_ERROR[2] / 2.2279e-37, 1.0, places=4)
        self.assertDensity("oscillator", expected)

    def test_oscillator_bias_lines(self):
        # at a 512.5 MHz reference the oscillator runs at 16.4 GHz. the bias lines' frequency noise
        # falls from 100 to 1 Hz^2/Hz over 10 kHz to 1 MHz and from 1 to 0.25 over 1 to 100 MHz,
        # straight in log-log: 10, 2^-0.30103 = 0.81167 and 30^-0.30103 = 0.35920 Hz^2/Hz at the
        # three points. S_f / f^2 / (2 pi 16.4 GHz)^2 gives 9.4179e-32, 1.9111e-35 and 3.7588e-38
        # s^2/Hz, shaped by |1 / (1 + G)|^2
        point = dict(HAND_POINT, reference=512.5e6)
        densities, _ = pll_model.noise_by_source(hand_model(), point, HAND_F)
        before = np.array([9.4179e-32, 1.9111e-35, 3.7588e-38])
        np.testing.assert_allclose(densities["bias"] / HAND_ERROR, before, rtol=2e-4)
        fm = np.array([10.0, 2 ** -math.log10(2), 30 ** -math.log10(2)])
        np.testing.assert_allclose(densities["bias"], fm / HAND_F ** 2 / (2 * np.pi * 16.4e9) ** 2 * HAND_ERROR,
                                   rtol=1e-9)

    def test_bias_lines_free_running_at_1mhz(self):
        # 1 Hz^2/Hz at 1 MHz: 10 log10(1 / (1 MHz)^2 / 2) = -123.01 dBc/Hz
        model = hand_model()
        lines = dict(line.split(" = ") for line in pll_model.report(model, pll_model.evaluate(model, hand_package()))
                     if " = " in line)
        self.assertAlmostEqual(float(lines["bias_free_dbc_1mhz"]), -123.01, delta=0.006)

    def test_pump(self):
        # i^2 = 1e-22 A^2/Hz * (f / 10 kHz)^-0.5 (the straight line in log-log between the two figures),
        # times the on-time's share 400 ps / 2 ns = 0.2, times (2 ns / 360 uA)^2, shaped by |G / (1 + G)|^2;
        # at 2 MHz: 7.0711e-24 * 0.2 * 3.0864e-11 = 4.3649e-35 s^2/Hz before the shaping
        current = 1e-22 * (HAND_F / 1e4) ** -0.5
        expected = current * 0.2 * (2e-9 / 360e-6) ** 2 * HAND_TRACKING
        self.assertAlmostEqual(expected[1] / HAND_TRACKING[1] / 4.3649e-35, 1.0, places=4)
        self.assertDensity("pump", expected)

    def test_filter_resistor(self):
        # 4 k 378.15 K 9 kohm at vtune through C2 / (C2 + C1 series R), i.e. 1 / (1 + s R C2 + C2 / C1),
        # then Kvco / f to phase and 1 / (2 pi 16 GHz) to time, shaped by |1 / (1 + G)|^2
        s = 2j * np.pi * HAND_F
        divider = np.abs(1 / (1 + s * 9e3 * 1.4e-12 + 1.4e-12 / 17.7e-12)) ** 2
        expected = 4 * 1.380649e-23 * 378.15 * 9e3 * divider * (280e6 / HAND_F) ** 2 / (2 * np.pi * 16e9) ** 2 * HAND_ERROR
        self.assertDensity("resistor", expected)

    def test_reference_buffer(self):
        # two edges at 500 MHz: 2 (40 fs^2 + 30 fs^2) / 500 MHz = 1e-35 s^2/Hz, shaped by |G / (1 + G)|^2
        self.assertDensity("reference", 1e-35 * HAND_TRACKING)

    def test_pfd_and_shifters(self):
        # 2 (50 fs)^2 / 500 MHz = 1e-35 and 2 (70 fs)^2 / 500 MHz = 1.96e-35 s^2/Hz, both shaped by |G / (1 + G)|^2
        self.assertDensity("pfd", 1e-35 * HAND_TRACKING)
        self.assertDensity("shifters", 1.96e-35 * HAND_TRACKING)

    def test_feedback_chain(self):
        # 2 (20 fs)^2 / 4 GHz + 2 (60 fs)^2 / 500 MHz = 2e-37 + 1.44e-35 = 1.46e-35 s^2/Hz, shaped by |G / (1 + G)|^2
        self.assertDensity("chain", 1.46e-35 * HAND_TRACKING)

    def test_div1_and_output_buffer(self):
        # 2 ((15 fs)^2 + (25 fs)^2) / 8 GHz = 2.125e-37 s^2/Hz, outside the loop and unshaped
        self.assertDensity("output", np.full(3, 2.125e-37))

    def test_reference_floor(self):
        # -150 dBc/Hz is 2e-15 rad^2/Hz one-sided, over (2 pi 500 MHz)^2 = 2.0264e-34 s^2/Hz, shaped by |G / (1 + G)|^2
        _, floor = pll_model.noise_by_source(hand_model(), dict(HAND_POINT), HAND_F)
        self.assertAlmostEqual(2e-15 / (2 * np.pi * 500e6) ** 2 / 2.0264e-34, 1.0, places=4)
        np.testing.assert_allclose(floor, 2e-15 / (2 * np.pi * 500e6) ** 2 * HAND_TRACKING, rtol=1e-9)

    def test_spectrum_is_at_the_output(self):
        # the output's 2.125e-37 s^2/Hz at 8 GHz: 10 log10((2 pi 8e9)^2 * 2.125e-37 / 2) = -155.71 dBc/Hz
        outcome = pll_model.evaluate(hand_model(), hand_package())
        with tempfile.TemporaryDirectory() as directory:
            path = os.path.join(directory, "spectrum.csv")
            pll_model.write_spectrum(path, outcome, hand_model())
            with open(path) as handle:
                rows = list(csv.DictReader(handle))
        self.assertAlmostEqual(float(rows[0]["output_dbc_hz"]), -155.71, delta=0.006)

    def test_free_running_oscillator_at_1mhz(self):
        # 10 log10(80 / (2 pi 1 MHz)^2 / 2) = -119.94 dBc/Hz at 16 GHz
        model = hand_model()
        lines = dict(line.split(" = ") for line in pll_model.report(model, pll_model.evaluate(model, hand_package()))
                     if " = " in line)
        self.assertAlmostEqual(float(lines["oscillator_free_dbc_1mhz"]), -119.94, delta=0.006)

    def test_jitter_is_the_root_of_the_summed_variances(self):
        # each variance is the trapezoid of its density over 4001 log-spaced points from 10 kHz to
        # 100 MHz; the jitter is the root of their sum, never the sum of the roots
        outcome = pll_model.evaluate(hand_model(), hand_package())
        result = outcome["results"][0]
        f = np.logspace(4, 8, 4001)
        output = 2.125e-37 * (1e8 - 1e4)
        self.assertAlmostEqual(result["variances"]["output"] / output, 1.0, places=9)
        chain = 1.46e-35 * np.trapezoid(np.abs(hand_gain(f) / (1 + hand_gain(f))) ** 2, f)
        self.assertAlmostEqual(result["variances"]["chain"] / chain, 1.0, places=9)
        self.assertAlmostEqual(result["jitter"], math.sqrt(sum(result["variances"].values())) * 1e12, places=12)


def hand_package():
    return {"START_SETTLE": 64, "TRIM_BITS": 6, "TRIM_SETTLE": 8, "TRIM_STEP_EXP": 6, "TRIM_FINAL_EXP": 7,
            "BAND_BITS": 4, "BAND_SETTLE": 16, "BAND_STEP_EXP": 7, "BAND_FINAL_EXP": 8, "LOCK_REF_CYCLES": 64}


# The loop from vmid to its lock point, one reference cycle at a time, in closed form: between
# charges C1 v1 + C2 v2 holds, the difference d = v2 - v1 decays with tau = R C1 C2 / (C1 + C2),
# vtune is (Q + C1 d) / (C1 + C2), and the feedback edge moves back by Kvco / (N fref) times its
# integral. The charge Icp (e - offset) lands on C2 the loop delay after each reference edge.
def hand_acquisition_s(reference, kvco, dv0, phase0=0.0, icp=360e-6, r=9e3, c1=17.7e-12, c2=1.4e-12,
                       delay=500e-12, offset=30e-12, window=100e-12):
    total = c1 + c2
    tau = r * c1 * c2 / total
    drift = kvco / (32 * reference)

    def free(v1, v2, e, span):
        q = c1 * v1 + c2 * v2
        d = v2 - v1
        area = q / total * span + c1 / total * d * tau * (1 - math.exp(-span / tau))
        d = d * math.exp(-span / tau)
        v2 = (q + c1 * d) / total
        return v2 - d, v2, e - drift * area

    v1 = v2 = dv0
    e = phase0
    errors = []
    for _ in range(20000):
        errors.append(e)
        charge = icp * (e - offset)
        v1, v2, e = free(v1, v2, e, delay)
        v2 += charge / c2
        v1, v2, e = free(v1, v2, e, 1 / reference - delay)
    outside = np.nonzero(np.abs(np.array(errors) - offset) > window)[0]
    return (outside[-1] + 1) / reference


class LockTime(unittest.TestCase):
    def test_lock_time_by_hand(self):
        # clk = 4 / 487.5 MHz = 8.2051 ns; settle 64, trim 6 (8 + 64) + 8 + 128 = 568,
        # band 4 (16 + 128) + 2 (16 + 256) = 1120, handshakes 5 (6 + 1 + 4 + 2) = 65: 1817 cycles,
        # 14.9087 us; detection 64 / 487.5 MHz + 2 clk = 147.69 ns; acquisition the slowest of the
        # two points, each from vmid 1.65 V with no phase error and with half a reference period
        # either way, in the closed form above: 85, 135 and 39 cycles at 487.5 MHz against 77, 35
        # and 128 at 512.5 MHz, so 135 cycles (276.92 ns) from a feedback half a period late
        model = hand_model()
        model["points"] = [dict(HAND_POINT, reference=487.5e6, band=9, vtune=1.3, kvco=280e6),
                           dict(HAND_POINT, reference=512.5e6, band=7, vtune=1.95, kvco=320e6)]
        outcome = pll_model.evaluate(model, hand_package())
        cycles = {}
        for reference, kvco, dv0 in ((487.5e6, 280e6, 0.35), (512.5e6, 320e6, -0.3)):
            for start in (0, 1, -1):
                time = hand_acquisition_s(reference, kvco, dv0, start * 0.5 / reference)
                cycles[reference, start] = time * reference
        self.assertEqual([round(cycles[487.5e6, start], 6) for start in (0, 1, -1)], [85, 135, 39])
        self.assertEqual([round(cycles[512.5e6, start], 6) for start in (0, 1, -1)], [77, 35, 128])
        acquisition = 135 / 487.5e6
        self.assertAlmostEqual(outcome["acquisition"] / acquisition, 1.0, places=9)
        self.assertAlmostEqual(outcome["acquisition_start"] * 487.5e6, 0.5, places=9)
        clock = 4 / 487.5e6
        self.assertAlmostEqual(outcome["detection"] / (64 / 487.5e6 + 2 * clock), 1.0, places=12)
        self.assertAlmostEqual(outcome["lock_time"] / (1817 * clock + acquisition + 64 / 487.5e6 + 2 * clock),
                               1.0, places=12)
        self.assertAlmostEqual(1817 * clock * 1e6, 14.9087, places=4)

    def test_start_in_either_direction_is_slowest(self):
        # one point whose gain is unequal for the two signs of start: 135 cycles from half a
        # period late against 39 from half a period early, in both orders of the starts
        model = hand_model()
        model["points"] = [dict(HAND_POINT, reference=487.5e6, band=9, vtune=1.3, kvco=280e6)]
        for starts in ((0.0, 1.0, -1.0), (0.0, -1.0, 1.0)):
            with mock.patch.object(pll_model, "ACQUISITION_STARTS", starts):
                outcome = pll_model.evaluate(model, hand_package(), noise=False)
            self.assertAlmostEqual(outcome["acquisition"] * 487.5e6, 135.0, places=6)
            self.assertAlmostEqual(outcome["acquisition_start"] * 487.5e6, 0.5, places=9)

    def test_error_past_a_period_fails(self):
        # a tenth of the pump current and 1 V of frequency error from half a period early: the
        # error runs past a whole period, where the detector would slip
        params = {"kvco_hz_per_v": 280e6, "icp_a": 36e-6, "r_ohm": 9e3, "c1_f": 17.7e-12, "c2_f": 1.4e-12,
                  "n": 32, "fref_hz": 487.5e6, "delay_s": 500e-12, "offset_s": 30e-12,
                  "phase0_s": -0.5 / 487.5e6, "dv0_v": 1.0, "cycles": 1}
        with self.assertRaisesRegex(pll_model.ModelError, "whole reference period"):
            pll_model.acquisition_cycles(params)
        params["dv0_v"] = 0.35
        cycles, _ = pll_model.acquisition_cycles(params)
        self.assertEqual(cycles, 982)

    def test_worst_point_is_reported(self):
        # two lock points whose Kvco differs: the report takes the larger jitter and the smaller margin
        model = hand_model()
        model["points"] = [dict(HAND_POINT), dict(HAND_POINT, kvco=380e6, vtune=1.7)]
        outcome = pll_model.evaluate(model, hand_package())
        lines = dict(line.split(" = ") for line in pll_model.report(model, outcome) if " = " in line)
        jitters = [r["jitter"] for r in outcome["results"]]
        margins = [r["margin"] for r in outcome["results"]]
        self.assertNotAlmostEqual(jitters[0], jitters[1], places=4)
        self.assertNotAlmostEqual(margins[0], margins[1], places=1)
        self.assertAlmostEqual(float(lines["jitter_ps"]), max(jitters), delta=1e-5)
        self.assertAlmostEqual(float(lines["pm_min_deg"]), min(margins), delta=1e-3)


class Margin(unittest.TestCase):
    def test_third_order_margin_by_hand(self):
        # 180 degrees plus the phase of G where |G| = 1, found on G as written above
        crossing = optimize.brentq(lambda f: abs(hand_gain(f)) - 1, 1e5, 1e8, xtol=1e-6)
        margin = 180 + math.degrees(np.angle(hand_gain(crossing)))
        loop = pll_model.loop_at(hand_model(), HAND_POINT)
        self.assertAlmostEqual(pll_model.unity_gain_hz(loop) / crossing, 1.0, places=6)
        self.assertAlmostEqual(pll_model.phase_margin_deg(loop), margin, places=4)


def dynamics_figures():
    # two lock points at 280 and 380 MHz/V, the hand model's pump, filter and delays, and nothing
    # of the noise: no oscillator, edges, curves or pump noise
    f = np.logspace(4, 9, 51)
    z = pll_model.filter_impedance(2j * np.pi * f, 9e3, 17.7e-12, 1.4e-12)
    held = []
    for reference, kvco, lock in ((487.5e6, 280e6, 1.4), (512.5e6, 380e6, 1.9)):
        held.append({"reference_hz": reference, "band": 8,
                     "points": [[v, 32 * reference + kvco * (v - lock)] for v in (lock - 0.05, lock + 0.05)]})
    return {
        "corner": "tt", "vcc_v": 3.3, "temperature_c": 27, "divide": 32, "trim_code": 39,
        "references_hz": [487.5e6, 512.5e6], "bands": [8, 8], "held": held,
        "pump": {"charge_gain_a": 360e-6, "offset_s": 30e-12},
        "filter": {"frequency_hz": list(f), "tune_re": list(z.real), "tune_im": list(z.imag),
                   "cell_re": list(z.real), "cell_im": list(z.imag)},
        "delay_s": {"chain": 3e-10, "pump": 2e-10},
    }


class Dynamics(unittest.TestCase):
    def run_model(self, figures, *extra):
        # the command's main in this process, its exit status and what it printed
        with tempfile.TemporaryDirectory() as directory:
            path = os.path.join(directory, "figures.json")
            with open(path, "w") as handle:
                json.dump(figures, handle)
            out, err = io.StringIO(), io.StringIO()
            with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
                try:
                    status = pll_model.main(["pll_model.py", path, "--package",
                                             os.path.join(ROOT, "rtl", "pll_ctrl_pkg.sv"), *extra])
                except SystemExit as stop:
                    status = stop.code
            return subprocess.CompletedProcess([], status, out.getvalue(), err.getvalue())

    def test_bandwidth_and_margin_by_hand(self):
        # |G| = 1 on G as written above: 4.1187 MHz with 58.81 degrees at 280 MHz/V,
        # 5.3702 MHz with 56.99 degrees at 380 MHz/V, so the margin's minimum is at the larger gain
        result = self.run_model(dynamics_figures(), "--dynamics")
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
        crossings = [optimize.brentq(lambda f: abs(hand_gain(f, kvco=k)) - 1, 1e5, 1e8, xtol=1e-6)
                     for k in (280e6, 380e6)]
        margins = [180 + math.degrees(np.angle(hand_gain(c, kvco=k))) for c, k in zip(crossings, (280e6, 380e6))]
        self.assertAlmostEqual(crossings[0] / 1e6, 4.1187, delta=1e-4)
        self.assertAlmostEqual(crossings[1] / 1e6, 5.3702, delta=1e-4)
        self.assertAlmostEqual(float(lines["bw_min_mhz"]), crossings[0] / 1e6, delta=2e-4)
        self.assertAlmostEqual(float(lines["bw_max_mhz"]), crossings[1] / 1e6, delta=2e-4)
        self.assertAlmostEqual(float(lines["pm_min_deg"]), min(margins), delta=2e-3)
        self.assertAlmostEqual(float(lines["pm_min_deg"]), 56.99, delta=0.006)
        self.assertAlmostEqual(float(lines["kvco_lock_mhz_v_min"]), 280.0, delta=0.006)
        self.assertAlmostEqual(float(lines["vtune_margin_v"]), 0.8, delta=1e-4)
        self.assertIn("lock_time_us", lines)
        self.assertNotIn("jitter_ps", lines)

    def test_lock_time_matches_the_whole_model(self):
        # the same lock points and loop in both modes give the same lock time
        model = pll_model.load_loop(dynamics_figures())
        dynamics = pll_model.evaluate(model, hand_package(), noise=False)
        whole = hand_model()
        whole["points"] = model["points"]
        self.assertAlmostEqual(dynamics["lock_time"] / pll_model.evaluate(whole, hand_package())["lock_time"],
                               1.0, places=12)

    def test_missing_input_fails(self):
        for path in (("delay_s",), ("delay_s", "pump"), ("pump", "charge_gain_a"), ("pump", "offset_s"),
                     ("filter", "tune_im"), ("held",)):
            broken = copy.deepcopy(dynamics_figures())
            holder = broken
            for key in path[:-1]:
                holder = holder[key]
            del holder[path[-1]]
            result = self.run_model(broken, "--dynamics")
            self.assertNotEqual(result.returncode, 0, msg=str(path))
            self.assertNotIn("bw_min_mhz", result.stdout, msg=str(path))
        broken = dynamics_figures()
        broken["held"][1]["points"] = broken["held"][1]["points"][:1]
        with self.assertRaises(pll_model.ModelError):
            pll_model.load_loop(broken)

    def test_the_whole_model_needs_the_noise(self):
        result = self.run_model(dynamics_figures())
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("oscillator", result.stderr)
        result = self.run_model(dynamics_figures(), "--dynamics", "--power-mw", "114")
        self.assertNotEqual(result.returncode, 0)


def step_params(**changes):
    params = {"kvco_hz_per_v": 300e6, "icp_a": 300e-6, "r_ohm": 9e3, "c1_f": 17.7e-12, "c2_f": 1.1e-12,
              "n": 32, "fref_hz": 500e6, "delay_s": 0.5e-9, "offset_s": 0.0, "phase0_s": 0.0,
              "dv0_v": 0.0, "cycles": 4}
    params.update(changes)
    return params


class Step(unittest.TestCase):
    def test_frequency_error_alone(self):
        # vtune 20 mV high runs 6 MHz fast, so the feedback gains 20e-3 * 300e6 * 2e-9 / 16e9 = 0.75 ps a cycle
        errors = step.simulate(step_params(dv0_v=0.02, cycles=2))
        self.assertEqual(errors[0], 0.0)
        self.assertAlmostEqual(errors[1] / -0.75e-12, 1.0, places=9)

    def test_one_charge_impulse(self):
        params = step_params(phase0_s=100e-12, cycles=2)
        errors = step.simulate(params)
        q = 300e-6 * 100e-12
        total = 17.7e-12 + 1.1e-12
        tau = 9e3 * 17.7e-12 * 1.1e-12 / total
        span = 2e-9 - 0.5e-9
        area = q / total * span + q * (1 / 1.1e-12 - 1 / total) * tau * (1 - math.exp(-span / tau))
        self.assertAlmostEqual(errors[1], 100e-12 - 300e6 / 16e9 * area, delta=1e-18)
        self.assertLess(errors[1], errors[0])

    def test_settles_at_the_offset(self):
        errors = step.simulate(step_params(phase0_s=100e-12, offset_s=34e-12, cycles=2000))
        self.assertAlmostEqual(errors[-1], 34e-12, delta=1e-15)
        # a lagging feedback edge is pulled in first, through zero crossings of its own
        self.assertLess(min(errors[:200]), 34e-12)

    def test_refuses_bad_parameters(self):
        for key in step.POSITIVE + step.SIGNED:
            params = step_params()
            del params[key]
            with self.assertRaises(step.ParameterError, msg=key):
                step.simulate(params)
        for key, value in (("icp_a", "3e-4"), ("r_ohm", 0), ("c2_f", -1e-12), ("n", float("inf")),
                           ("cycles", 2.5), ("delay_s", 3e-9), ("phase0_s", None), ("dv0_v", True)):
            with self.assertRaises(step.ParameterError, msg=f"{key}={value!r}"):
                step.simulate(step_params(**{key: value}))

    def test_command_writes_one_row_a_cycle(self):
        with tempfile.TemporaryDirectory() as directory:
            params_path = os.path.join(directory, "params.json")
            out_path = os.path.join(directory, "out.csv")
            with open(params_path, "w") as handle:
                json.dump(step_params(phase0_s=100e-12, cycles=5), handle)
            subprocess.run([sys.executable, os.path.join(ROOT, "model", "step.py"), params_path, out_path], check=True)
            with open(out_path) as handle:
                lines = handle.read().split()
            self.assertEqual(lines[0], "cycle,phase_error_s")
            self.assertEqual(len(lines), 6)
            self.assertAlmostEqual(float(lines[1].split(",")[1]), 100e-12, delta=1e-21)

            with open(params_path, "w") as handle:
                json.dump({k: v for k, v in step_params().items() if k != "icp_a"}, handle)
            result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "step.py"), params_path, out_path],
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("icp_a", result.stderr)


class FigureOfMerit(unittest.TestCase):
    def test_hand_worked(self):
        # 200 fs and 100 mW: 10 log10(4e-26 * 100) = -233.979 dB; 300 fs and 50 mW: -233.468 dB
        self.assertAlmostEqual(pll_model.figure_of_merit_db(200e-15, 0.1), -233.979, delta=1e-3)
        self.assertAlmostEqual(pll_model.figure_of_merit_db(300e-15, 0.05), -233.468, delta=1e-3)

    def test_no_power_fails(self):
        for power in (0.0, -0.1, float("nan")):
            with self.assertRaises(pll_model.ModelError, msg=str(power)):
                pll_model.figure_of_merit_db(200e-15, power)


# The whole estimate at one corner, summed by hand: every source's density written from the
# model's description, integrated by the trapezoid rule on the same 4001 log-spaced points, the
# variances added, and the jitter and figure of merit at 100 mW compared with the report's lines.
HAND_EDGES = [
    # noise current 2e-22 A^2/Hz over a 20 ps edge (1.2 V at 60 V/ns): sqrt(2e-33) = 4.4721e-17 A s^0.5,
    # over 1 mA into the load 44.721 fs, over 10 fF own at 60 V/ns (0.6 mA) 74.536 fs
    {"name": "refbuf2", "group": "reference", "kind": "start", "load_current_a": 1e-3, "self_capacitance_f": 0.0},
    {"name": "pfd_up", "group": "pfd", "kind": "start", "load_current_a": 1e-3, "self_capacitance_f": 0.0},
    {"name": "pfd_up_end", "group": "pfd", "kind": "end", "load_current_a": 1e-3, "self_capacitance_f": 0.0},
    {"name": "shifter_up.xa", "group": "shifters", "kind": "start", "load_current_a": 0.0, "self_capacitance_f": 10e-15},
    {"name": "shifter_up_end.xa", "group": "shifters", "kind": "end", "load_current_a": 0.0, "self_capacitance_f": 10e-15},
    {"name": "tspc.q", "group": "chain", "kind": "start", "load_current_a": 0.0, "self_capacitance_f": 10e-15,
     "conductance_s": 50e-6},
    {"name": "div1", "group": "output", "kind": "start", "load_current_a": 1e-3, "self_capacitance_f": 0.0},
]
# the ends are referred by the DC current over the charge gain, 300 / 360: 37.268 and 62.113 fs. at
# tspc.q 50 uS leaks the 10 fF in 200 ps, 2 T / tau = 0.2, and the edge's length is taken times
# (1 - exp(-0.2)) / 0.2 = 0.906346: 74.536 fs * 0.952022 = 70.960 fs
HAND_SIGMAS = {"reference": [44.721e-15], "pfd": [44.721e-15, 37.268e-15], "shifters": [74.536e-15, 62.113e-15],
               "chain": [70.960e-15], "output": [44.721e-15]}


def hand_edges():
    return [dict({"conductance_s": 0.0}, **edge, noise_a2_hz=2e-22, swing_v=1.2, slope_v_s=6e10, stage="output",
                 rate_hz=8e9 if edge["group"] == "output" else 500e6) for edge in HAND_EDGES]


def trapezoid(f, density):
    return float(np.sum(np.diff(f) * (density[1:] + density[:-1]) / 2))


class HandTotal(unittest.TestCase):
    def test_jitter_and_figure_of_merit_by_hand(self):
        model = hand_model()
        model["edges"] = pll_model.load_edges(hand_edges(), 300e-6 / 360e-6)
        lines = dict(line.split(" = ") for line in
                     pll_model.report(model, pll_model.evaluate(model, hand_package()), 0.1) if " = " in line)

        f = np.logspace(4, 8, 4001)
        gain = hand_gain(f)
        tracking = np.abs(gain / (1 + gain)) ** 2
        error = np.abs(1 / (1 + gain)) ** 2
        to_time = 1 / (2 * np.pi * 16e9) ** 2
        fm = np.where(f <= 1e6, 100 * (f / 1e4) ** -1.0, (f / 1e6) ** (math.log(0.25) / math.log(100)))
        s = 2j * np.pi * f
        divider = np.abs(1 / (1 + s * 9e3 * 1.4e-12 + 1.4e-12 / 17.7e-12)) ** 2
        densities = {
            "oscillator": 80.0 / (2 * np.pi * f) ** 2 * to_time * error,
            "bias": fm / f ** 2 * to_time * error,
            "pump": 1e-22 * (f / 1e4) ** -0.5 * 0.2 * (2e-9 / 360e-6) ** 2 * tracking,
            "resistor": 4 * 1.380649e-23 * 378.15 * 9e3 * divider * (280e6 / f) ** 2 * to_time * error,
            "reference": 2 * 44.721e-15 ** 2 / 500e6 * tracking,
            "pfd": 2 * (44.721e-15 ** 2 + 37.268e-15 ** 2) / 500e6 * tracking,
            "shifters": 2 * (74.536e-15 ** 2 + 62.113e-15 ** 2) / 500e6 * tracking,
            "chain": 2 * 70.960e-15 ** 2 / 500e6 * tracking,
            "output": np.full_like(f, 2 * 44.721e-15 ** 2 / 8e9),
        }
        variances = {name: trapezoid(f, density) for name, density in densities.items()}
        for name, variance in variances.items():
            self.assertAlmostEqual(float(lines[f"jitter_{name}_fs"]), math.sqrt(variance) * 1e15, delta=2e-3, msg=name)
        total = sum(variances.values())
        self.assertAlmostEqual(float(lines["jitter_ps"]), math.sqrt(total) * 1e12, delta=2e-5)
        # 10 log10(sigma^2 * 100 mW / 1 mW)
        self.assertAlmostEqual(float(lines["fom_db"]), 10 * math.log10(total * 100), delta=0.006)

    def test_edges_by_hand(self):
        edges = pll_model.load_edges(hand_edges(), 300e-6 / 360e-6)
        for group, sigmas in HAND_SIGMAS.items():
            found = [e["sigma"] for e in edges if e["group"] == group]
            np.testing.assert_allclose(found, sigmas, rtol=2e-5, err_msg=group)


class SourceSet(unittest.TestCase):
    EXPECTED = {"oscillator", "bias", "pump", "resistor", "reference", "pfd", "shifters", "chain", "output"}

    def test_the_sources(self):
        self.assertEqual(len(pll_model.SOURCES), len(self.EXPECTED))
        self.assertEqual(set(pll_model.SOURCES), self.EXPECTED)
        self.assertEqual(pll_model.OUTPUT_SOURCE, "output")
        self.assertEqual(set(pll_model.EDGE_SOURCES), {"reference", "pfd", "shifters", "chain", "output"})

    def test_every_source_is_reported(self):
        model = hand_model()
        lines = pll_model.report(model, pll_model.evaluate(model, hand_package()))
        reported = {line.split(" = ")[0][len("jitter_"):-len("_fs")] for line in lines
                    if line.startswith("jitter_") and line.split(" = ")[0].endswith("_fs")}
        self.assertEqual(reported, self.EXPECTED)

    def test_every_edge_group_is_needed(self):
        for group in pll_model.EDGE_SOURCES:
            with self.assertRaises(pll_model.ModelError, msg=group):
                pll_model.load_edges([e for e in hand_edges() if e["group"] != group], 1.0)

    def test_unknown_group_or_kind_fails(self):
        for key, value in (("group", "pump"), ("group", "drivers "), ("kind", "middle"), ("kind", None)):
            broken = hand_edges()
            broken[0][key] = value
            with self.assertRaises(pll_model.ModelError, msg=f"{key}={value!r}"):
                pll_model.load_edges(broken, 1.0)
        broken = hand_edges()
        broken[-2]["kind"] = "end"
        with self.assertRaises(pll_model.ModelError):
            pll_model.load_edges(broken, 1.0)


# The model bench's figures file and its printed lines from one run (make model-case copies both
# from the run of signoff sim signoff/pll.toml model --corner slow). The bench's conversions are
# checked against its own lines, and the model, run on the file with the oscillator's density
# taken from its printed free-running noise, must give the bench's printed jitter by source.
RECORDED_FIGURES = os.path.join(HERE, "cases", "model_figures_slow.json")
RECORDED_OUTPUT = os.path.join(HERE, "cases", "model_slow.txt")
EDGE_LINE = (r"^# edge (\S+): (\d+) inner nodes held, (\S+) A/rtHz, (\S+) F own, (\S+) S, (\S+) A into the load, "
             r"(\S+) V at (\S+) V/s, (\S+) fs$")


class RecordedFigures(unittest.TestCase):
    def setUp(self):
        with open(RECORDED_FIGURES) as handle:
            self.figures = json.load(handle)
        with open(RECORDED_OUTPUT) as handle:
            self.lines = handle.read().splitlines()
        self.values = dict(line.split(" = ") for line in self.lines if " = " in line and not line.startswith("#"))

    def test_edges_are_the_printed_readings(self):
        printed = {}
        for line in self.lines:
            match = re.match(EDGE_LINE, line)
            if match:
                printed[match.group(1)] = [float(x) for x in match.groups()[2:]]
        edges = self.figures["edges"]
        self.assertEqual({e["name"] for e in edges}, set(printed))
        for edge in edges:
            density, capacitance, conductance, drive, swing, slope, sigma = printed[edge["name"]]
            name = edge["name"]
            # densities are printed in A/rtHz and written squared
            self.assertAlmostEqual(edge["noise_a2_hz"] / density ** 2, 1.0, delta=1.1e-2, msg=name)
            for key, value, places in (("self_capacitance_f", capacitance, 3), ("conductance_s", conductance, 3),
                                       ("load_current_a", drive, 3), ("swing_v", swing, 4), ("slope_v_s", slope, 4)):
                self.assertAlmostEqual(edge[key], value, delta=abs(value) * 0.6 * 10 ** (1 - places) + 1e-30,
                                       msg=f"{name} {key}")
            found = pll_model.edge_jitter_s(*(edge[key] for key in (
                "noise_a2_hz", "load_current_a", "self_capacitance_f", "swing_v", "slope_v_s", "conductance_s")))
            self.assertAlmostEqual(found * 1e15, sigma, delta=0.006, msg=name)
            # the output's edges run at 8 GHz, every other edge once a reference cycle
            self.assertEqual(edge["rate_hz"], 8e9 if edge["group"] == "output" else 500e6, msg=name)
            self.assertEqual(edge["kind"], "end" if name.split(".")[0].endswith("_end") else "start", msg=name)
            self.assertEqual(edge["stage"] == "output", "." not in name, msg=name)
        self.assertEqual({e["group"] for e in edges}, set(pll_model.EDGE_SOURCES))

    def test_oscillator_and_pump_figures(self):
        osc = self.figures["oscillator"]
        self.assertEqual(osc["kick_width_s"], 1.5e-12)
        self.assertAlmostEqual(osc["kick_charge_c"], 1e-15, delta=1e-24)
        self.assertEqual(len(osc["kick_times_s"]), 16)
        self.assertEqual(len(osc["tank_noise_a2_hz"]), 16)
        low, high = re.search(r"^# tank noise (\S+) to (\S+) A2/Hz", "\n".join(self.lines), re.M).groups()
        self.assertAlmostEqual(min(osc["tank_noise_a2_hz"]) / float(low), 1.0, delta=5e-3)
        self.assertAlmostEqual(max(osc["tank_noise_a2_hz"]) / float(high), 1.0, delta=5e-3)
        pump = self.figures["pump"]
        self.assertAlmostEqual(pump["icp_a"], (pump["iup_a"] + pump["idn_a"]) / 2, delta=1e-12)
        self.assertAlmostEqual(pump["icp_a"] * 1e6, float(self.values["icp_ua"]), delta=0.006)
        self.assertAlmostEqual(pump["charge_gain_a"] * 1e6, float(self.values["charge_gain_ua"]), delta=0.06)
        self.assertAlmostEqual(pump["on_time_s"] * 1e12, float(self.values["on_time_ps"]), delta=0.06)
        self.assertAlmostEqual(pump["offset_s"] * 1e12, float(self.values["offset_ps"]), delta=0.006)
        self.assertEqual(len(pump["noise_hz"]), len(pump["noise_a_rthz"]))

    def test_model_gives_the_printed_jitter(self):
        model = pll_model.load_loop(self.figures)
        pll_model.load_sources(self.figures, model)
        model["temperature_k"] = self.figures["temperature_c"] + 273.15
        # the free-running density is printed as 10 log10(coefficient / (2 pi 1 MHz)^2 / 2)
        dbc = float(self.values["oscillator_free_dbc_1mhz"])
        model["oscillator_coefficient"] = 2 * (2 * math.pi * 1e6) ** 2 * 10 ** (dbc / 10)
        power = float(re.search(r"^# figure of merit at (\S+) mW", "\n".join(self.lines), re.M).group(1)) * 1e-3
        package = pll_model.read_package(os.path.join(ROOT, "rtl", "pll_ctrl_pkg.sv"))
        lines = dict(line.split(" = ") for line in pll_model.report(model, pll_model.evaluate(model, package), power)
                     if " = " in line)
        for name in pll_model.SOURCES:
            key = f"jitter_{name}_fs"
            self.assertAlmostEqual(float(lines[key]) / float(self.values[key]), 1.0, delta=2e-3, msg=key)
        self.assertAlmostEqual(float(lines["jitter_ps"]) / float(self.values["jitter_ps"]), 1.0, delta=2e-3)
        self.assertAlmostEqual(float(lines["fom_db"]), float(self.values["fom_db"]), delta=0.02)


if __name__ == "__main__":
    unittest.main()
