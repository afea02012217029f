"""Tests of the model bench's parsing and arithmetic (model/agreement.py)."""
import cmath
import math
import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))

import agreement  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def butterworth_db(cutoff, order=4):
    return lambda frequency: -10 * math.log10(1 + (frequency / cutoff) ** (2 * order))


class Numbers(unittest.TestCase):
    def test_suffixes(self):
        self.assertAlmostEqual(agreement.spice_number("76.66u"), 76.66e-6, delta=1e-12)
        self.assertAlmostEqual(agreement.spice_number("20f"), 20e-15, delta=1e-20)
        self.assertAlmostEqual(agreement.spice_number("1Meg"), 1e6)
        self.assertAlmostEqual(agreement.spice_number("2m"), 2e-3)

    def test_garbled_number_fails(self):
        for text in ["1x", "u", "", "1..2u"]:
            with self.assertRaises(agreement.BenchError):
                agreement.spice_number(text)


class Figures(unittest.TestCase):
    def test_known_log(self):
        figures = agreement.parse_figures(case("model_stages.log"), ["ok_delay_us", "g_sub", "ph1m_sub"])
        self.assertEqual(figures, {"ok_delay_us": 0.039262, "g_sub": 1.01065, "ph1m_sub": -0.0442142})

    def test_measure_lines_are_not_figures(self):
        with self.assertRaises(agreement.BenchError):
            agreement.parse_figures(case("model_stages.log"), ["vh_settled"])

    def test_missing_figure_fails(self):
        with self.assertRaises(agreement.BenchError):
            agreement.parse_figures(case("model_stages.log"), ["g_sub", "g_lis_s"])

    def test_garbled_figure_fails(self):
        with self.assertRaises(agreement.BenchError):
            agreement.parse_figures(case("model_stages_garbled.log"), ["g_sub"])

    def test_empty_log_fails(self):
        with self.assertRaises(agreement.BenchError):
            agreement.parse_figures("", ["g_sub"])

    def test_nan_fails(self):
        with self.assertRaises(agreement.BenchError):
            agreement.parse_figures("g_sub = nan\n", ["g_sub"])


class Harmonics(unittest.TestCase):
    def test_known_output(self):
        harmonics = agreement.parse_harmonics(case("model_harmonics.txt"), 3)
        self.assertEqual(harmonics[0], (3.368007924e-02, -3.118028834))
        self.assertEqual(harmonics[2][0], 2.446674301e-08)

    def test_missing_harmonic_fails(self):
        with self.assertRaises(agreement.BenchError):
            agreement.parse_harmonics(case("model_harmonics.txt"), 4)

    def test_garbled_harmonic_fails(self):
        text = case("model_harmonics.txt").replace("4.210216191e-08", "4.2l0e-08")
        with self.assertRaises(agreement.BenchError):
            agreement.parse_harmonics(text, 3)


class Arithmetic(unittest.TestCase):
    def test_third_order_compressive_and_expansive(self):
        for k3 in [1.5, -0.8]:
            x = lambda u: 1.01 * (u - k3 * u ** 3)
            found = agreement.third_order(x(-0.05), x(0.05), x(-0.1), x(0.1), 0.05)
            self.assertAlmostEqual(found, k3, delta=1e-9)

    def test_time_constants_of_two_poles(self):
        frequency, gain = 1e6, 1.01
        w = 2 * math.pi * frequency
        response = gain / ((1 + 1j * w * 2e-9) * (1 + 1j * w * 5e-9))
        total, product = agreement.time_constants(gain, abs(response), cmath.phase(response), frequency)
        self.assertAlmostEqual(total, 7e-9, delta=1e-14)
        self.assertAlmostEqual(product, 10e-18, delta=1e-22)
        larger, smaller = agreement.two_poles(total, product)
        self.assertAlmostEqual(larger, 5e-9, delta=1e-14)
        self.assertAlmostEqual(smaller, 2e-9, delta=1e-14)

    def test_time_constants_of_a_lead_is_negative(self):
        frequency, gain = 1e6, 1.0
        response = gain * (1 + 1j * 2 * math.pi * frequency * 3e-9)
        total, product = agreement.time_constants(gain, abs(response), cmath.phase(response), frequency)
        self.assertAlmostEqual(total, -3e-9, delta=3e-12)
        with self.assertRaises(agreement.BenchError):
            agreement.two_poles(total, product)

    def test_complex_poles_become_two_equal_poles(self):
        self.assertEqual(agreement.two_poles(7e-9, 16e-18), (3.5e-9, 3.5e-9))
        self.assertEqual(agreement.two_poles(7e-9, -1e-18), (7e-9, 0.0))

    def test_cutoff_of_butterworth(self):
        for cutoff in [512.3e3, 418.0e3]:
            found = agreement.find_cutoff(butterworth_db(cutoff), 200e3, 1.2e6)
            self.assertLess(abs(found / cutoff - 1), 1e-4)

    def test_cutoff_of_second_order(self):
        found = agreement.find_cutoff(butterworth_db(600e3, order=1), 200e3, 1.2e6)
        self.assertLess(abs(found / 600e3 - 1), 1e-4)

    def test_cutoff_outside_the_range_fails(self):
        with self.assertRaises(agreement.BenchError):
            agreement.find_cutoff(butterworth_db(150e3), 200e3, 1.2e6)


class Geometry(unittest.TestCase):
    def test_project_netlists(self):
        geometry = agreement.read_geometry(os.path.join(ROOT, "spice"))
        expected = {"port": (1e-6, 76.66e-6), "cd_l1": (62.34e-6,) * 2, "cd_c1": (96.94e-6,) * 2,
                    "cd_l2": (96.94e-6,) * 2, "cd_c2": (62.34e-6,) * 2, "dom": (20e-6, 20e-6)}
        for name, (width, length) in expected.items():
            self.assertAlmostEqual(geometry[name][0], width, delta=1e-12)
            self.assertAlmostEqual(geometry[name][1], length, delta=1e-12)

    def test_two_resistor_geometries_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            for name in ["wave_l1", "wave_c1", "wave_l2", "wave_c2"]:
                shutil.copy(os.path.join(ROOT, "spice", f"{name}.spice"), folder)
            shutil.copy(os.path.join(CASES, "model_two_resistors.spice"), os.path.join(folder, "wave_sub.spice"))
            with self.assertRaises(agreement.BenchError):
                agreement.read_geometry(folder)

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(agreement.BenchError):
                agreement.read_geometry(folder)

    def test_expand_leaves_out_netlist_cells(self):
        text = ".include $ROOT/spice/wave_l1.spice\nxa a b wave_l1\n"
        expanded = agreement.expand(text, {"wave_l1"})
        self.assertNotIn(".subckt wave_l1", expanded.lower())
        self.assertIn("xa a b wave_l1", expanded)
        kept = agreement.expand(text, set())
        self.assertIn(".subckt wave_l1", kept.lower())


if __name__ == "__main__":
    unittest.main()
