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


def write(path, time, *columns):
    """A wrdata file: each value column follows its own copy of the time."""
    with open(path, "w") as handle:
        for row in zip(time, *columns):
            handle.write("".join(f" {row[0]:.12e}  {v:.12e}" for v in row[1:]) + "\n")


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

    def test_record_end_on_the_grid(self):
        # 59 us / 5 ns rounds the last grid point past the end of the record
        time = [k * 10e-9 for k in range(5901)]
        time[-1] = 59e-6
        values = [2.7 if t > 10e-6 else 1.65 for t in time]
        mean_time, mean_value = post.period_mean(time, values, 1e-6, 5e-9)
        self.assertLessEqual(mean_time[-1], 59e-6)
        self.assertAlmostEqual(mean_value[-1], 2.7, delta=1e-9)

    def test_unsettled_fails(self):
        time, values = self.step(20e-6)
        with self.assertRaises(post.WaveError):
            post.settle_time(time, values, 5e-6, 40e-6, 0.5e-3, 2e-6)


class Wake(unittest.TestCase):
    """Settling from the release, judged against a final span that must be still."""

    release, start, end, span = 10e-6, 2e-6, 52e-6, 12e-6

    def waves(self, tau, ready_at, drift=0.0, ripple=0.0):
        time = [k * 10e-9 for k in range(int(60e-6 / 10e-9) + 1)]
        out, ready = [], []
        for t in time:
            value = 1.65
            if t > self.release:
                value = 1.70 - 0.05 * math.exp(-(t - self.release) / tau)
            if t > self.end - self.span:
                value += drift * (t - (self.end - self.span)) / self.span
            value += ripple * math.sin(2 * math.pi * 500e3 * t)
            out.append(value)
            ready.append(1.2 if t >= ready_at else 0.0)
        return time, out, ready

    def expected(self, tau, period=1e-6):
        # the trailing clock-period mean of 0.05 exp(-t/tau) reaches 0.5 mV at this time
        scale = 0.05 * tau / period * (math.exp(period / tau) - 1)
        return self.release + tau * math.log(scale / 0.5e-3) - self.start

    def figures(self, tau, ready_at, **extra):
        time, out, ready = self.waves(tau, ready_at, **extra)
        return post.wake_settle(time, out, ready, 0.6, self.start, self.end, 0.5e-3, self.span, 1e-6)

    def test_known_settling_and_ready_in_both_orders(self):
        seconds, margin, drift = self.figures(2e-6, 30e-6)
        self.assertAlmostEqual(seconds, self.expected(2e-6), delta=20e-9)
        self.assertAlmostEqual(margin, 30e-6 - self.start - self.expected(2e-6), delta=20e-9)
        self.assertLess(abs(drift), 1e-6)
        _, early, _ = self.figures(2e-6, 15e-6)
        self.assertAlmostEqual(early, 15e-6 - self.start - self.expected(2e-6), delta=20e-9)
        self.assertLess(early, 0)

    def test_twice_the_time_constant(self):
        fast, _, _ = self.figures(1.5e-6, 40e-6)
        slow, _, _ = self.figures(3e-6, 40e-6)
        self.assertAlmostEqual(fast, self.expected(1.5e-6), delta=20e-9)
        self.assertAlmostEqual(slow, self.expected(3e-6), delta=20e-9)

    def test_moving_final_span_fails(self):
        # inside the band all through the span, but 0.06 mV apart from half to half
        with self.assertRaises(post.WaveError):
            self.figures(2e-6, 30e-6, drift=0.12e-3)
        seconds, _, drift = self.figures(2e-6, 30e-6, drift=0.08e-3)
        self.assertAlmostEqual(drift, 0.04e-3, delta=1e-6)

    def test_chopper_ripple_is_not_drift(self):
        _, _, drift = self.figures(2e-6, 30e-6, ripple=0.1e-3)
        self.assertLess(abs(drift), 1e-6)

    def test_ready_never_rises_fails(self):
        time, out, _ = self.waves(2e-6, 30e-6)
        with self.assertRaises(post.WaveError):
            post.wake_settle(time, out, [0.0] * len(time), 0.6, self.start, self.end, 0.5e-3, self.span, 1e-6)

    def run_wake(self, path):
        return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post.py"), "wake", path,
                               "1.2", "2e-6", "52e-6", "0.5e-3", "12e-6", "1e-6"],
                              capture_output=True, text=True)

    def test_wake_command(self):
        time, out, ready = self.waves(2e-6, 30e-6)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "wake.txt")
            write(path, time, out, ready)
            result = self.run_wake(path)
            write(path, time, out)
            single = self.run_wake(path)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(figures["settle_us"]), self.expected(2e-6) * 1e6, delta=0.02)
        self.assertAlmostEqual(float(figures["ready_valid_us"]),
                               (30e-6 - self.start - self.expected(2e-6)) * 1e6, delta=0.02)
        self.assertNotEqual(single.returncode, 0)
        self.assertEqual(single.stdout, "")

    def test_garbled_and_missing_fail(self):
        self.assertNotEqual(self.run_wake("/nonexistent/wake.txt").returncode, 0)
        result = self.run_wake(os.path.join(HERE, "cases", "supply_step_garbled.txt"))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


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

    def test_thd_command_on_the_last_period(self):
        # a third harmonic of 2% before the last period must not count
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "out.txt")
            time, values = tone(50e3, [0.05, 0.0005], 60e-6, 20e-9)
            _, early = tone(50e3, [0, 0, 0.001], 60e-6, 20e-9, offset=0)
            values = [v + (e if t < 40e-6 else 0) for t, v, e in zip(time, values, early)]
            write(path, time, values)
            result = self.run_post("thd", path, "50e3", "1", "0.05")
            self.assertEqual(result.returncode, 0, result.stderr)
            figures = dict(line.split(" = ") for line in result.stdout.splitlines())
            self.assertAlmostEqual(float(figures["thd_db"]), -40, delta=0.05)

    def test_psrr_command(self):
        # 0.5 mV at 100 kHz for 50 mV of ripple is 40 dB; twice the ripple before the last
        # period must not count
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "out.txt")
            time, values = tone(100e3, [0.0005], 30e-6, 10e-9)
            values = [1.65 + 2 * (v - 1.65) if t < 20e-6 else v for t, v in zip(time, values)]
            write(path, time, values)
            result = self.run_post("psrr", path, "100e3", "1", "0.05")
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertAlmostEqual(float(result.stdout.split(" = ")[1]), 40.0, delta=0.02)

    def test_psrr_window_longer_than_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "out.txt")
            write(path, *tone(100e3, [0.0005], 8e-6, 10e-9))
            result = self.run_post("psrr", path, "100e3", "1", "0.05")
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout, "")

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


class ClockGap(unittest.TestCase):
    FINAL = 0.048

    def waves(self, ready_rise=3e-6, ready_low=(21e-6, 33e-6), dip=(20e-6, 30e-6), final=FINAL, end=50e-6):
        """The output steps to its final value at 5 us and dips by 10% during the dip window."""
        time = [k * 10e-9 for k in range(int(round(end / 10e-9)) + 1)]
        out, ready = [], []
        for t in time:
            level = 0.0 if t < 5e-6 else final * (0.9 if dip[0] <= t < dip[1] else 1.0)
            out.append(level)
            on = t >= ready_rise and not ready_low[0] <= t < ready_low[1]
            ready.append(1.2 if on else 0.0)
        return time, out, ready

    def figures(self, *args, **kwargs):
        time, out, ready = self.waves(*args, **kwargs)
        return post.clock_gap(time, out, ready, 0.6, 0.48e-3, 2e-6, 1e-6, 28e-6)

    def test_known_figures(self):
        # The 1 us mean enters the 1% band 0.99 us after the step, leaves it 0.1 us into the
        # 10% dip and comes back 0.9 us after the dip ends.
        early, recovery, final = self.figures()
        self.assertAlmostEqual(early, (5.99e-6 - 3e-6) + (21e-6 - 20.1e-6), delta=30e-9)
        self.assertAlmostEqual(recovery, 33e-6 - 28e-6, delta=30e-9)
        self.assertAlmostEqual(final, self.FINAL, delta=1e-9)

    def test_later_of_ready_and_output_counts(self):
        _, ready_later, _ = self.figures(ready_low=(21e-6, 33e-6), dip=(20e-6, 30e-6))
        _, output_later, _ = self.figures(ready_low=(21e-6, 30e-6), dip=(20e-6, 32e-6))
        self.assertAlmostEqual(ready_later, 5e-6, delta=30e-9)
        self.assertAlmostEqual(output_later, 32.9e-6 - 28e-6, delta=30e-9)

    def test_ready_through_the_dip_counts_whole(self):
        early, recovery, _ = self.figures(ready_low=(0, 0))
        self.assertAlmostEqual(early, 2.99e-6 + (30.9e-6 - 20.1e-6), delta=30e-9)
        self.assertAlmostEqual(recovery, 30.9e-6 - 28e-6, delta=30e-9)

    def test_negative_output(self):
        early, recovery, final = self.figures(final=-self.FINAL)
        self.assertAlmostEqual(final, -self.FINAL, delta=1e-9)
        self.assertAlmostEqual(early, 3.89e-6, delta=30e-9)
        self.assertAlmostEqual(recovery, 5e-6, delta=30e-9)

    def test_undisturbed_is_zero(self):
        early, recovery, _ = self.figures(ready_rise=7e-6, ready_low=(0, 0), dip=(0, 0))
        self.assertEqual(early, 0)
        self.assertEqual(recovery, 0)

    def test_no_recovery_fails(self):
        with self.assertRaises(post.WaveError):
            self.figures(ready_low=(21e-6, 60e-6))

    def test_restart_outside_record_fails(self):
        time, out, ready = self.waves()
        with self.assertRaises(post.WaveError):
            post.clock_gap(time, out, ready, 0.6, 0.48e-3, 2e-6, 1e-6, 49e-6)

    def test_offset_output_keeps_its_band(self):
        # A level shift of the whole output must not widen the band.
        time, out, ready = self.waves()
        shifted = [v + 0.85 for v in out]
        early, recovery, final = post.clock_gap(time, shifted, ready, 0.6, 0.48e-3, 2e-6, 1e-6, 28e-6)
        self.assertAlmostEqual(final, 0.85 + self.FINAL, delta=1e-9)
        self.assertAlmostEqual(early, 3.89e-6, delta=30e-9)
        self.assertAlmostEqual(recovery, 5e-6, delta=30e-9)

    def run_gap(self, path, *extra):
        return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post.py"), "gap", path,
                               "1.2", "28e-6", "0.48e-3", "2e-6", "1e-6", *extra], capture_output=True, text=True)

    def test_gap_command(self):
        time, out, ready = self.waves()
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "clock_gap.txt")
            write(path, time, out, ready)
            result = self.run_gap(path)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(figures["ready_unsettled_us"]), 3.89, delta=0.03)
        self.assertAlmostEqual(float(figures["restart_settle_us"]), 5.0, delta=0.03)

    def test_missing_ready_column_fails(self):
        time, out, _ = self.waves()
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "clock_gap.txt")
            write(path, time, out)
            result = self.run_gap(path)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_missing_file_and_arguments_fail(self):
        self.assertNotEqual(self.run_gap("/nonexistent/clock_gap.txt").returncode, 0)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "clock_gap.txt")
            write(path, *self.waves()[:2])
            result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post.py"), "gap", path, "1.2"],
                                    capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")



class ClockSpur(unittest.TestCase):
    """benches/spur.inc, run by ngspice on known tones beside a 50 mV, 50 kHz fundamental."""

    def spurs(self, tones, node="out", runs=True):
        sources, previous = [], "a"
        for number, (frequency, amplitude) in enumerate(tones):
            following = node if number == len(tones) - 1 else f"t{number}"
            sources.append(f"Vtone{number} {following} {previous} sin(0 {amplitude} {frequency})")
            previous = following
        deck = "\n".join(["* known spurs", "Vmid vmid 0 1.65", "Vfund a vmid sin(0 0.05 50k)", *sources,
                          f"Rload {node} 0 1k", ".control", "tran 20n 80u 38u", ".endc",
                          f".include {os.path.join(ROOT, 'benches', 'spur.inc')}", ".end", ""])
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "spur.sp")
            with open(path, "w") as handle:
                handle.write(deck)
            result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
        if runs:
            self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        figures = {}
        for line in result.stdout.splitlines():
            if line.startswith("spur_"):
                name, _, value = line.partition(" = ")
                try:
                    figures[name] = float(value)
                except ValueError:
                    pass
        return figures

    def distance(self, amplitude):
        return 20 * math.log10(0.05 / amplitude)

    def test_divided_clock_line_is_worst(self):
        figures = self.spurs([(500e3, 178e-6), (1.5e6, 20e-6), (1e6, 5e-6)])
        self.assertAlmostEqual(figures["spur_db"], self.distance(178e-6), delta=0.05)
        self.assertEqual(figures["spur_worst_khz"], 500)
        self.assertAlmostEqual(figures["spur_divided_db"], self.distance(178e-6), delta=0.05)
        self.assertAlmostEqual(figures["spur_clock_db"], self.distance(5e-6), delta=0.1)

    def test_either_order_picks_the_larger(self):
        figures = self.spurs([(500e3, 20e-6), (1.55e6, 178e-6)])
        self.assertAlmostEqual(figures["spur_db"], self.distance(178e-6), delta=0.05)
        self.assertEqual(figures["spur_worst_khz"], 1550)
        self.assertAlmostEqual(figures["spur_divided_db"], self.distance(20e-6), delta=0.05)

    def test_grid_ends(self):
        top = self.spurs([(2e6, 100e-6), (450e3, 10e-6)])
        self.assertEqual(top["spur_worst_khz"], 2000)
        # 25 grid points a period read the top line 0.6% low
        self.assertAlmostEqual(top["spur_db"], self.distance(100e-6), delta=0.1)
        # the signal's sixth harmonic belongs to the distortion, not to the spurs
        bottom = self.spurs([(300e3, 500e-6), (350e3, 10e-6)])
        self.assertEqual(bottom["spur_worst_khz"], 350)
        self.assertAlmostEqual(bottom["spur_db"], self.distance(10e-6), delta=0.05)

    def test_missing_output_gives_no_figure(self):
        self.assertNotIn("spur_db", self.spurs([(500e3, 178e-6)], node="elsewhere", runs=False))


def held_recovery(a, b, kick=-0.01, before=6, after=8, rest=2.47):
    """Held values of a sampled loop e[n+1] = e[n] - a e[n] - b e[n-1] kicked once."""
    held = [rest] * before
    previous, error = 0.0, kick
    held.append(rest + error)
    for _ in range(after):
        previous, error = error, error - a * error - b * previous
        held.append(rest + error)
    return held


class ServoMargin(unittest.TestCase):
    def test_first_order_known_margins(self):
        # L(z) = lambda / (z - 1) has 90 - asin(lambda / 2) degrees
        margin, a, b = post.servo_margin(held_recovery(1.0, 0.0), 3)
        self.assertAlmostEqual(margin, 60.0, delta=0.05)
        self.assertAlmostEqual(a, 1.0, delta=1e-9)
        margin, _, _ = post.servo_margin(held_recovery(0.5, 0.0), 3)
        self.assertAlmostEqual(margin, 75.52, delta=0.05)

    def test_second_order_against_bisection(self):
        a, b = 0.3, 0.35
        low, high = 1e-6, math.pi
        for _ in range(80):
            middle = (low + high) / 2
            z = complex(math.cos(middle), math.sin(middle))
            if abs((a * z + b) / (z * (z - 1))) > 1:
                low = middle
            else:
                high = middle
        z = complex(math.cos(high), math.sin(high))
        loop = (a * z + b) / (z * (z - 1))
        expected = 180 + math.degrees(math.atan2(loop.imag, loop.real)) - 360 * (loop.imag > 0)
        margin, fitted_a, fitted_b = post.servo_margin(held_recovery(a, b), 3)
        self.assertAlmostEqual(fitted_b, b, delta=1e-9)
        self.assertAlmostEqual(margin, expected, delta=0.05)

    def test_sign_of_kick_does_not_matter(self):
        up, _, _ = post.servo_margin(held_recovery(0.7, 0.1, kick=0.01), 3)
        down, _, _ = post.servo_margin(held_recovery(0.7, 0.1, kick=-0.01), 3)
        self.assertAlmostEqual(up, down, delta=1e-6)

    def test_earlier_wake_step_is_not_the_kick(self):
        held = [3.3, 2.5] + held_recovery(1.0, 0.0, before=5)
        margin, _, _ = post.servo_margin(held, 4)
        self.assertAlmostEqual(margin, 60.0, delta=0.05)

    def test_overshooting_recovery_is_not_the_kick(self):
        # a > 1: the first recovery step is larger than the kick itself
        margin, a, b = post.servo_margin(held_recovery(1.4, 0.05), 3)
        self.assertAlmostEqual(a, 1.4, delta=1e-9)
        self.assertAlmostEqual(b, 0.05, delta=1e-9)
        self.assertLess(margin, 45)

    def test_servo_still_moving_before_the_kick_fails(self):
        held = held_recovery(0.5, 0.0)
        held = [v + 0.03 * 0.7 ** k for k, v in enumerate(held)]
        with self.assertRaises(post.WaveError):
            post.servo_margin(held, 3)

    def test_unstable_loop_has_no_margin(self):
        margin, _, _ = post.servo_margin(held_recovery(2.5, 0.0, kick=-0.001, after=4), 3)
        self.assertEqual(margin, 0.0)

    def test_too_few_values_fail(self):
        with self.assertRaises(post.WaveError):
            post.servo_margin([2.47, 2.46, 2.465], 1)

    def test_servo_command_and_missing_file(self):
        held = held_recovery(0.5, 0.0)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "servo.txt")
            time = [k * 1e-7 for k in range(int(len(held) * 20) + 1)]
            values = [held[min(int(t / 2e-6 + 1e-9), len(held) - 1)] for t in time]
            write(path, time, values)
            result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post.py"),
                                     "servo", path, "1e-6", "2e-6", str(len(held) - 1), "8e-6"],
                                    capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("pm_bias_deg = 75.52", result.stdout)
            result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post.py"),
                                     "servo", os.path.join(folder, "none.txt"), "1e-6", "2e-6", "10", "8e-6"],
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()


class SupplyStep(unittest.TestCase):
    def waves(self, ready_low=(30e-6, 32e-6), bump=(35e-6, 41e-6), ready_rise=15e-6, end=58e-6):
        """out - vmid sits at 1 mV and rises to 3 mV during the bump; ready dips during ready_low."""
        time = [k * 10e-9 for k in range(int(round(end / 10e-9)) + 1)]
        out = [0.003 if bump[0] <= t < bump[1] else 0.001 for t in time]
        ready = [1.2 if t >= ready_rise and not ready_low[0] <= t < ready_low[1] else 0.0 for t in time]
        return time, out, ready

    def figures(self, *args, **kwargs):
        time, out, ready = self.waves(*args, **kwargs)
        return post.supply_step(time, out, ready, 0.6, 25e-6, 35e-6, 0.5e-3, 2e-6, 1e-6)

    def test_known_figures(self):
        # the 1 us mean of a 2 mV bump leaves the 0.5 mV band for 1.5 us after the bump
        low, resettle = self.figures()
        self.assertAlmostEqual(low, 2e-6, delta=30e-9)
        self.assertAlmostEqual(resettle, 41.75e-6 - 35e-6, delta=30e-9)

    def test_longer_dip_and_bump_are_longer(self):
        low, resettle = self.figures(ready_low=(30e-6, 34e-6), bump=(35e-6, 45e-6))
        self.assertAlmostEqual(low, 4e-6, delta=30e-9)
        self.assertAlmostEqual(resettle, 45.75e-6 - 35e-6, delta=30e-9)

    def test_steady_is_zero(self):
        low, resettle = self.figures(ready_low=(0, 0), bump=(0, 0))
        self.assertEqual(low, 0)
        self.assertEqual(resettle, 0)

    def test_ready_after_the_step_fails(self):
        with self.assertRaises(post.WaveError):
            self.figures(ready_rise=26e-6)

    def test_unsettled_fails(self):
        with self.assertRaises(post.WaveError):
            self.figures(bump=(35e-6, 57e-6))

    def test_low_time_edges(self):
        time = [0, 1, 2, 3]
        self.assertAlmostEqual(post.low_time(time, [1, 0, 0, 1], 0.5, 0, 3), 2.0)
        self.assertAlmostEqual(post.low_time(time, [1, 0, 0, 1], 0.5, 1, 3), 1.5)

    def run_step(self, path):
        return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post.py"), "step", path,
                               "1.2", "25e-6", "35e-6", "0.5e-3", "2e-6", "1e-6"], capture_output=True, text=True)

    def test_step_command(self):
        time, out, ready = self.waves()
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "supply_step.txt")
            write(path, time, out, ready)
            result = self.run_step(path)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(figures["ready_low_us"]), 2.0, delta=0.03)
        self.assertAlmostEqual(float(figures["resettle_us"]), 6.75, delta=0.03)

    def test_garbled_and_missing_fail(self):
        self.assertNotEqual(self.run_step("/nonexistent/supply_step.txt").returncode, 0)
        result = self.run_step(os.path.join(HERE, "cases", "supply_step_garbled.txt"))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


class LockMargin(unittest.TestCase):
    def waves(self, taus=(1e-6, 3e-6), ready_at=20e-6, end=24e-6, final=5e-6):
        """Tails rise from 80% of final from 2 us with their own time constants."""
        time = [k * 10e-9 for k in range(int(round(end / 10e-9)) + 1)]
        tails = [[final * (1 - 0.2 * math.exp(-(t - 2e-6) / tau)) if t >= 2e-6 else 0.8 * final
                  for t in time] for tau in taus]
        ready = [1.2 if t >= ready_at else 0.0 for t in time]
        return time, ready, tails

    def expected_entry(self, tau):
        # the trailing 1 us mean of the exponential lags it by about half a period
        return 2e-6 + tau * math.log(0.2 / 0.01) + 0.5e-6

    def test_known_margin(self):
        time, ready, tails = self.waves()
        margin, settled = post.lock_margin(time, ready, tails, 0.6, 2e-6, 24e-6, 0.01, 2e-6, 1e-6)
        self.assertAlmostEqual(settled, self.expected_entry(3e-6), delta=0.1e-6)
        self.assertAlmostEqual(margin, 20e-6 - self.expected_entry(3e-6), delta=0.1e-6)

    def test_slowest_tail_counts_in_both_orders(self):
        for taus in ((1e-6, 3e-6), (3e-6, 1e-6)):
            time, ready, tails = self.waves(taus=taus)
            _, settled = post.lock_margin(time, ready, tails, 0.6, 2e-6, 24e-6, 0.01, 2e-6, 1e-6)
            self.assertAlmostEqual(settled, self.expected_entry(3e-6), delta=0.1e-6)

    def test_early_ready_is_negative(self):
        time, ready, tails = self.waves(ready_at=5e-6)
        margin, _ = post.lock_margin(time, ready, tails, 0.6, 2e-6, 24e-6, 0.01, 2e-6, 1e-6)
        self.assertAlmostEqual(margin, 5e-6 - self.expected_entry(3e-6), delta=0.1e-6)
        self.assertLess(margin, 0)

    def test_tail_from_above(self):
        time, ready, tails = self.waves(taus=(1e-6,))
        above = [[2 * tails[0][-1] - v for v in tails[0]]]
        _, settled = post.lock_margin(time, ready, above, 0.6, 2e-6, 24e-6, 0.01, 2e-6, 1e-6)
        self.assertAlmostEqual(settled, self.expected_entry(1e-6), delta=0.1e-6)

    def test_unsettled_tail_fails(self):
        # a 3% jump inside the final span
        time, ready, tails = self.waves()
        tails[1] = [v * (1.03 if t >= 22.5e-6 else 1) for t, v in zip(time, tails[1])]
        with self.assertRaises(post.WaveError):
            post.lock_margin(time, ready, tails, 0.6, 2e-6, 24e-6, 0.01, 2e-6, 1e-6)

    def test_ready_never_rises_fails(self):
        time, _, tails = self.waves()
        with self.assertRaises(post.WaveError):
            post.lock_margin(time, [0.0] * len(time), tails, 0.6, 2e-6, 24e-6, 0.01, 2e-6, 1e-6)

    def run_lock(self, path, count="2"):
        return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post.py"), "lock", path,
                               "1.2", "2e-6", "24e-6", "0.01", "2e-6", "1e-6", count],
                              capture_output=True, text=True)

    def test_lock_command_and_column_count(self):
        time, ready, tails = self.waves()
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "wake_tails.txt")
            write(path, time, ready, *tails)
            result = self.run_lock(path)
            wrong = self.run_lock(path, "3")
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(figures["lock_margin_us"]), (20e-6 - self.expected_entry(3e-6)) * 1e6, delta=0.1)
        self.assertNotEqual(wrong.returncode, 0)
        self.assertEqual(wrong.stdout, "")

    def test_missing_file_fails(self):
        self.assertNotEqual(self.run_lock("/nonexistent/wake_tails.txt").returncode, 0)
