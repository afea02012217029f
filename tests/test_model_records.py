"""Tests of the model records script's parsing and THD (model/records.py)."""
import io
import math
import os
import sys
import unittest
from contextlib import redirect_stdout

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))

import agreement  # noqa: E402
import records  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class Records(unittest.TestCase):
    def test_parameters_from_a_bench_log(self):
        parameters = records.bench_parameters(case("model_bench.log"))
        self.assertEqual(len(parameters), len(records.PARAMETERS))
        self.assertEqual(parameters["R_PORT"], 21532.0)
        self.assertEqual(parameters["NODE_LIS_C1"], -2.9686e-10)

    def test_garbled_bench_log_fails(self):
        text = case("model_bench.log").replace("model_k3 = 2.022300e+00", "model_k3 = 2.02.2")
        with self.assertRaises(agreement.BenchError):
            records.bench_parameters(text)

    def test_thd_of_known_harmonics(self):
        # 1% second and 2% third harmonic: sqrt(1 + 4)% = -33.01 dB
        harmonics = [(0.5, 0.0), (0.005, 0.0), (0.01, 0.0), (0.0, 0.0)]
        self.assertAlmostEqual(records.thd_db(harmonics), 20 * math.log10(math.sqrt(5) / 100), places=9)

    def test_thd_without_fundamental_fails(self):
        with self.assertRaises(agreement.BenchError):
            records.thd_db([(0.0, 0.0), (0.001, 0.0)])

    def test_crossing_table_marks_a_failed_log(self):
        output = io.StringIO()
        with redirect_stdout(output):
            good = records.crossing_table([("slow", os.path.join(CASES, "model_bench.log"))])
            bad = records.crossing_table([("slow", os.path.join(CASES, "model_bench.log")),
                                          ("broken", os.path.join(CASES, "model_stages_garbled.log"))])
        self.assertTrue(good)
        self.assertFalse(bad)
        self.assertIn("| slow | 419.120 | 418.202 | 0.220 |", output.getvalue())
        self.assertIn("| broken | failed", output.getvalue())


if __name__ == "__main__":
    unittest.main()
