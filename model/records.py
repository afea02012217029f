#!/usr/bin/env python3
"""Long runs of the real-number model from the parameters that a model bench printed."""

import argparse
import math
import re
import sys
from pathlib import Path

import agreement

PARAMETERS = ["G_LIS", "G_SUB", "G_INV", "K3", "R_PORT", "CD_L1", "CD_C1", "CD_L2", "CD_C2", "C_DOM",
              "NODE_LIS_L1", "EXCESS_LIS_L1", "NODE_LIS_C1", "EXCESS_LIS_C1", "NODE_SUB", "EXCESS_SUB",
              "NODE_INV", "EXCESS_INV", "NODE_INV_DOM", "EXCESS_INV_DOM", "C_INPUT", "C_FOLLOWER",
              "G_FOLLOWER", "TAU_FOLLOWER", "SHIFT_FOLLOWER"]
# Harmonics are correlated every 25 steps (5 ns), which is an exact number of samples in a
# period of every frequency below.
DECIMATE = 25
CROSSING_FIGURES = ["model_f3db_khz", "transistor_f3db_khz", "fc_err_pct", "model_atten_2mhz_db", "model_gain_db",
                    "transistor_gain_db"]


def bench_parameters(log_text):
    """The model's parameters from a model bench's printed figures (model_g_lis = ...)."""
    figures = agreement.parse_figures(log_text, [f"model_{name.lower()}" for name in PARAMETERS])
    return {name: figures[f"model_{name.lower()}"] for name in PARAMETERS}


def thd_db(harmonics):
    fundamental = harmonics[0][0]
    if fundamental <= 0:
        raise agreement.BenchError("no fundamental at the output")
    return 20 * math.log10(math.sqrt(sum(amplitude ** 2 for amplitude, _ in harmonics[1:])) / fundamental)


def cycles_for(frequency, least_time=20e-6, least_cycles=2):
    return max(least_cycles, int(math.ceil(frequency * least_time)))


def thd_table(image, amplitudes, frequencies):
    print("THD of the model's output (dB), harmonics 2 to 9; rows: input amplitude, columns: frequency")
    print("| peak (mV) | " + " | ".join(f"{frequency / 1e3:g} kHz" for frequency in frequencies) + " |")
    print("|---" * (len(frequencies) + 1) + "|")
    for amplitude in amplitudes:
        row = []
        for frequency in frequencies:
            harmonics = agreement.run_model(image, frequency, amplitude, cycles_for(frequency), harmonics=9,
                                           decimate=DECIMATE)
            row.append(f"{thd_db(harmonics):.2f}")
        print(f"| {amplitude * 1e3:g} | " + " | ".join(row) + " |")


def spectrum_table(image, frequency, amplitude, cycles, harmonics):
    result = agreement.run_model(image, frequency, amplitude, cycles, harmonics=harmonics, decimate=DECIMATE)
    fundamental = result[0][0]
    print(f"Output spectrum of the model, {amplitude * 1e3:g} mV peak at {frequency / 1e3:g} kHz, "
          f"{cycles} cycles after 10 us")
    print("| harmonic | frequency (kHz) | amplitude (V) | below the fundamental (dB) |")
    print("|---|---|---|---|")
    for number, (level, _) in enumerate(result, start=1):
        below = "" if number == 1 else f"{-20 * math.log10(max(level, 1e-300) / fundamental):.1f}"
        print(f"| {number} | {number * frequency / 1e3:g} | {level:.3e} | {below} |")
    print(f"thd_db = {thd_db(result):.2f}")


def crossing_table(logs):
    print("| crossing | model cutoff (kHz) | transistor cutoff (kHz) | fc_err_pct | model at 2 MHz (dB) "
          "| model gain (dB) | transistor gain (dB) |")
    print("|---" * 7 + "|")
    failed = False
    for name, path in logs:
        try:
            figures = agreement.parse_figures(Path(path).read_text(), CROSSING_FIGURES)
            print(f"| {name} | " + " | ".join(f"{figures[key]:.3f}" for key in CROSSING_FIGURES) + " |")
        except (agreement.BenchError, OSError) as error:
            print(f"| {name} | failed: {error} |" + " |" * 5)
            failed = True
    return not failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["thd", "spectrum", "crossings"])
    parser.add_argument("logs", nargs="+", help="model bench logs (crossings: NAME=LOG)")
    parser.add_argument("--build", default="build/model")
    arguments = parser.parse_args()

    if arguments.record == "crossings":
        logs = []
        for item in arguments.logs:
            name, separator, path = item.partition("=")
            if not separator:
                raise agreement.BenchError(f"expected NAME=LOG, got {item!r}")
            logs.append((name, path))
        return 0 if crossing_table(logs) else 1

    parameters = bench_parameters(Path(arguments.logs[0]).read_text())
    build = Path(arguments.build)
    build.mkdir(parents=True, exist_ok=True)
    image = agreement.compile_model(build, parameters)
    if arguments.record == "thd":
        thd_table(image, [0.025, 0.05, 0.1, 0.2], [10e3, 20e3, 50e3, 100e3, 200e3])
    else:
        spectrum_table(image, 50e3, 0.05, 20, 40)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (agreement.BenchError, OSError) as error:
        print(f"model records: {error}", file=sys.stderr)
        sys.exit(1)
