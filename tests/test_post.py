import math
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import post  # noqa: E402


def tone(f0, amplitudes, span, step, offset=1.65, phase=0.3):
    time = [k * step for k in range(int(span / step) + 1)]
    values = [offset + sum(a * math.sin(2 * math.pi * f0 * (n + 1) * t + phase * (n + 1))
                           for n, a in enumerate(amplitudes)) for t in time]
    return time, values


def write(path, time, values):
    with open(path, "w") as handle:
        for t, v in zip(time, values):
            handle.write(f" {t:.12e}  {v:.12e}\n")


class Harmonics(unittest.TestCase):
    def test_known_thd(self):
        # 1% second and 0.5% third harmonic: THD = 20 log10(sqrt(1.25) %) = -39.03 dB
        time, values = tone(50e3, [0.05, 0.0005, 0.00025], 100e-6, 20e-9)
        amplitudes = post.harmonics(time, values, 50e3, 2, 5)
        self.assertAlmostEqual(amplitudes[0], 0.05, delta=1e-5)
        self.assertAlmostEqual(post.thd_db(amplitudes), -39.03, delta=0.05)

    def test_factor_of_two_is_seen(self):
        time, values = tone(50e3, [0.05, 0.001], 100e-6, 20e-9)
        thd_one = post.thd_db(post.harmonics(time, values, 50e3, 2, 5))
        time, values = tone(50e3, [0.05, 0.002], 100e-6, 20e-9)
        thd_two = post.thd_db(post.harmonics(time, values, 50e3, 2, 5))
        self.assertAlmostEqual(thd_two - thd_one, 6.02, delta=0.05)

    def test_uneven_steps(self):
        time, values = tone(100e3, [0.001], 60e-6, 7e-9)
        time = [t + 1e-9 * math.sin(k) for k, t in enumerate(time)]
        self.assertAlmostEqual(post.harmonics(time, values, 100e3, 4, 1)[0], 0.001, delta=2e-6)

    def test_window_outside_record_fails(self):
        time, values = tone(50e3, [0.05], 10e-6, 20e-9)
        with self.assertRaises(post.WaveError):
            post.harmonics(time, values, 50e3, 2, 5)


class Settle(unittest.TestCase):
    def step(self, rise, start=5e-6, end=40e-6, final=2.7, first=1.65):
        time = [k * 10e-9 for k in range(int(50e-6 / 10e-9) + 1)]
        values = []
        for t in time:
            if t < start or t > end:
                values.append(first)
            else:
                values.append(final + (first - final) * math.exp(-(t - start) / rise))
        return time, values

    def test_known_settling(self):
        # exp(-t/tau) falls to 0.5 mV of a 1.05 V step after tau*ln(2100)
        time, values = self.step(1e-6)
        seconds, final = post.settle_time(time, values, 5e-6, 40e-6, 0.5e-3, 2e-6)
        self.assertAlmostEqual(seconds, 1e-6 * math.log(1.05 / 0.5e-3), delta=20e-9)
        self.assertAlmostEqual(final, 2.7, delta=1e-6)

    def test_slower_is_longer_in_both_orders(self):
        time, fast = self.step(1e-6)
        _, slow = self.step(2e-6)
        fast_s, _ = post.settle_time(time, fast, 5e-6, 40e-6, 0.5e-3, 2e-6)
        slow_s, _ = post.settle_time(time, slow, 5e-6, 40e-6, 0.5e-3, 2e-6)
        self.assertAlmostEqual(slow_s / fast_s, 2.0, delta=0.01)

    def test_late_excursion_counts(self):
        time, values = self.step(1e-6)
        values = [v + (0.002 if 20e-6 < t < 20.5e-6 else 0) for t, v in zip(time, values)]
        seconds, _ = post.settle_time(time, values, 5e-6, 40e-6, 0.5e-3, 2e-6)
        self.assertAlmostEqual(seconds, 15.5e-6, delta=20e-9)

    def test_unsettled_fails(self):
        time, values = self.step(20e-6)
        with self.assertRaises(post.WaveError):
            post.settle_time(time, values, 5e-6, 40e-6, 0.5e-3, 2e-6)


class Files(unittest.TestCase):
    def run_post(self, *args):
        return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post.py"), *args],
                              capture_output=True, text=True)

    def test_thd_command(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "out.txt")
            write(path, *tone(50e3, [0.05 * 0.97, 0.0005], 100e-6, 20e-9))
            result = self.run_post("thd", path, "50e3", "2", "0.05")
            self.assertEqual(result.returncode, 0, result.stderr)
            figures = dict(line.split(" = ") for line in result.stdout.splitlines())
            self.assertAlmostEqual(float(figures["thd_db"]), -40 + 20 * math.log10(1 / 0.97), delta=0.05)
            self.assertAlmostEqual(float(figures["gain_db"]), 20 * math.log10(0.97), delta=0.01)

    def test_missing_file_fails(self):
        result = self.run_post("thd", "/nonexistent/out.txt", "50e3", "2", "0.05")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_nan_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "out.txt")
            with open(path, "w") as handle:
                handle.write(" 0 1.6\n 1e-9 nan\n 2e-9 1.6\n")
            self.assertNotEqual(self.run_post("psrr", path, "100e3", "4", "0.05").returncode, 0)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "out.txt")
            with open(path, "w") as handle:
                handle.write(" 0 1.6\n 1e-9 1.6\n 2e-9 nan?\n")
            result = self.run_post("psrr", path, "100e3", "4", "0.05")
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()


class Ready(unittest.TestCase):
    def waves(self, ready_at, rise=2e-6):
        time = [k * 10e-9 for k in range(int(60e-6 / 10e-9) + 1)]
        out = [2.7 + (1.65 - 2.7) * math.exp(-t / rise) for t in time]
        ready = [1.2 if t >= ready_at else 0.0 for t in time]
        return time, out, ready

    def test_margin_sign_and_size(self):
        valid = 2e-6 * math.log(1.05 / 0.5e-3)
        time, out, ready = self.waves(30e-6)
        margin = post.ready_margin(time, out, ready, 0.6, 0.5e-3, 2e-6, 1e-6)
        self.assertAlmostEqual(margin, 30e-6 - valid - 0.5e-6, delta=60e-9)
        time, out, ready = self.waves(10e-6)
        margin = post.ready_margin(time, out, ready, 0.6, 0.5e-3, 2e-6, 1e-6)
        self.assertAlmostEqual(margin, 10e-6 - valid - 0.5e-6, delta=60e-9)
        self.assertLess(margin, 0)

    def test_falling_edge_is_not_a_rise(self):
        time, out, ready = self.waves(30e-6)
        falling = [1.2 - v for v in ready]
        with self.assertRaises(post.WaveError):
            post.ready_margin(time, out, falling, 0.6, 0.5e-3, 2e-6, 1e-6)

    def test_ready_never_rises_fails(self):
        time, out, _ = self.waves(30e-6)
        with self.assertRaises(post.WaveError):
            post.ready_margin(time, out, [0.0] * len(time), 0.6, 0.5e-3, 2e-6, 1e-6)


class ClockRipple(unittest.TestCase):
    def test_ripple_is_averaged_out_but_settling_is_kept(self):
        step, tau = 5e-9, 1e-6
        time = [k * step for k in range(int(40e-6 / step) + 1)]
        values = [2.7 + (1.65 - 2.7) * math.exp(-(t - 2e-6) / tau) if t >= 2e-6 else 1.65 for t in time]
        values = [v + (0.0004 if (t % 1e-6) < 0.2e-6 else -0.0001) for t, v in zip(time, values)]
        with self.assertRaises(post.WaveError):
            post.settle_time(time, values, 2e-6, 40e-6, 0.3e-3, 2e-6)
        mean_time, mean_value = post.period_mean(time, values, 1e-6, 5e-9)
        seconds, final = post.settle_time(mean_time, mean_value, 2e-6, 40e-6, 0.3e-3, 2e-6)
        # the trailing mean lags the exponential by about half a period
        expected = tau * math.log(1.05 / 0.3e-3) + 0.5e-6
        self.assertAlmostEqual(seconds, expected, delta=0.1e-6)
        self.assertAlmostEqual(final, 2.7, delta=1e-5)

    def test_period_too_short_fails(self):
        with self.assertRaises(post.WaveError):
            post.period_mean([0, 1e-9, 2e-9], [0, 0, 0], 1e-9, 1e-9)
