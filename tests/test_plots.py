"""Tests of tools/plots.py on waveforms with known answers, written to a temporary run folder."""
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import plots  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "plots")
NAMES = ["time", "out", "vmid", "en", "bias_en", "bias_ok", "release", "ready"]


def uneven_time(end, steps, seed=1):
    step = np.random.default_rng(seed).uniform(0.5, 1.5, steps)
    return np.concatenate([[0.0], np.cumsum(step)]) * end / step.sum()


def logic(time, rise, fall=None, high=1.2, edge=5e-9):
    """A logic level that rises at 'rise' (and falls at 'fall') with linear edges."""
    wave = np.clip((time - rise) / edge + 0.5, 0, 1)
    if fall is not None:
        wave = wave * np.clip((fall - time) / edge + 0.5, 0, 1)
    return high * wave


def write(path, columns, header=None):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        if header:
            handle.write(" ".join(header) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{v:.10e}" for v in row) + "\n")


def wake_columns():
    time = uneven_time(30e-6, 6000)
    out = 1.0 + 0.05 * (1 - np.exp(-np.maximum(time - 14e-6, 0) / 1e-6))
    return [time, out + 1.65, np.full_like(time, 1.65), logic(time, 2e-6),
            logic(time, 4e-6), logic(time, 7.5e-6), logic(time, 16.25e-6), logic(time, 20.5e-6)]


class Figures(unittest.TestCase):
    def test_butterworth_points(self):
        levels = plots.butterworth_db([50e3, 500e3, 1e6, 2e6])
        self.assertAlmostEqual(levels[0], 0.0, places=6)
        self.assertAlmostEqual(levels[1], -3.0103, places=3)
        self.assertAlmostEqual(levels[2], -10 * math.log10(257), places=3)
        self.assertAlmostEqual(levels[3], -48.165, places=2)

    def test_spectrum_of_known_tones(self):
        time = 19e-6 + uneven_time(21e-6, 3000)
        wave = (2.5 + 0.05 * np.sin(2 * np.pi * 50e3 * time)
                + 0.0005 * np.sin(2 * np.pi * 150e3 * time + 1.0)
                + 0.0001 * np.cos(2 * np.pi * 500e3 * time))
        levels = plots.spectrum(time, wave, 50e3)
        self.assertEqual(len(levels), 40)
        self.assertAlmostEqual(levels[0], 0.0, places=6)
        self.assertAlmostEqual(levels[2], -40.0, delta=0.05)
        self.assertAlmostEqual(levels[9], -53.98, delta=0.05)
        self.assertLess(levels[1], -90)
        self.assertLess(levels[19], -90)

    def test_short_record_fails(self):
        time = np.linspace(0, 10e-6, 100)
        with self.assertRaises(plots.PlotError):
            plots.spectrum(time, np.sin(2 * np.pi * 50e3 * time), 50e3)

    def test_first_rise_skips_a_fall(self):
        time = np.linspace(0, 5e-6, 501)
        wave = logic(time, 3e-6) + logic(time, -1e-6, 1e-6)
        self.assertAlmostEqual(plots.first_rise(time, wave, 0.6), 3e-6, delta=1e-10)
        self.assertIsNone(plots.first_rise(time, 1.2 - logic(time, 3e-6), 0.6))

    def test_wake_events_from_en(self):
        columns = wake_columns()
        events = plots.wake_events(dict(zip(NAMES, columns)))
        for name, expected in [("en", 0), ("bias_en", 2), ("bias_ok", 5.5),
                               ("release", 14.25), ("ready", 18.5)]:
            self.assertAlmostEqual(events[name], expected, delta=1e-3, msg=name)

    def test_wake_without_en_fails(self):
        waves = dict(zip(NAMES, wake_columns()))
        waves["en"] = np.zeros_like(waves["time"])
        with self.assertRaises(plots.PlotError):
            plots.wake_events(waves)


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.run = os.path.join(self.folder, "run")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_script(self, *args):
        return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "plots.py"), *args],
                              capture_output=True, text=True)

    def test_three_plots_are_small(self):
        frequency = np.logspace(3, 7, 201)
        time = 19e-6 + uneven_time(21e-6, 2000)
        for shift, corner in zip([0.85, 1.0, 1.2], plots.CORNERS):
            write(os.path.join(self.run, "spec", "ac", corner, "ac_response.txt"),
                  [frequency, plots.butterworth_db(frequency, cutoff=500e3 * shift)])
            write(os.path.join(self.run, "spec", "thd", corner, "thd.txt"),
                  [time, 2.5 + 0.05 * np.sin(2 * np.pi * 50e3 * time)])
        write(os.path.join(self.run, "spec", "wake", "tt", "wake_events.txt"), wake_columns(),
              NAMES)
        for kind in ("response", "spectrum", "wake"):
            output = os.path.join(self.folder, f"{kind}.png")
            result = self.run_script(kind, "test run", output, self.run)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertLess(os.path.getsize(output), 100_000)
        self.assertRegex(result.stdout, r"release rises at 14\.2[45]\d us after en")

    def test_garbled_wake_file_fails(self):
        for name in ("no_header", "garbled_row", "missing_ready"):
            with self.subTest(name=name):
                target = os.path.join(self.run, "wake", "tt", "wake_events.txt")
                os.makedirs(os.path.dirname(target), exist_ok=True)
                shutil.copy(os.path.join(CASES, f"{name}.txt"), target)
                result = self.run_script("wake", "test run",
                                         os.path.join(self.folder, "wake.png"), self.run)
                self.assertEqual(result.returncode, 1, result.stderr)
                self.assertIn("plots.py:", result.stderr)

    def test_missing_files_fail(self):
        os.makedirs(os.path.join(self.run, "spec", "ac", "tt"))
        for folder in (self.run, os.path.join(self.folder, "nothing")):
            result = self.run_script("response", "test run",
                                     os.path.join(self.folder, "response.png"), folder)
            self.assertEqual(result.returncode, 1)
        self.assertFalse(os.path.exists(os.path.join(self.folder, "response.png")))

    def test_one_corner_twice_fails(self):
        frequency = np.logspace(3, 7, 21)
        for run in ("first", "second"):
            write(os.path.join(self.folder, run, "ac", "tt", "ac_response.txt"),
                  [frequency, plots.butterworth_db(frequency)])
        result = self.run_script("response", "test run", os.path.join(self.folder, "r.png"),
                                 os.path.join(self.folder, "first"),
                                 os.path.join(self.folder, "second"))
        self.assertEqual(result.returncode, 1)


if __name__ == "__main__":
    unittest.main()
