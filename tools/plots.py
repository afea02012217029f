#!/usr/bin/env python3
"""Datasheet plots from the files that the ac, thd and wake benches write in a signoff run."""
import math
import sys
from pathlib import Path

import numpy as np

CORNERS = ["tt", "slow_cold", "fast_hot"]
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
CUTOFF = 500e3
FUNDAMENTAL = 50e3
EVENTS = ["en", "bias_en", "bias_ok", "release", "ready"]


class PlotError(Exception):
    pass


def vector_name(word):
    """The node of a wrdata column name: v(out) is out."""
    if word.lower().startswith("v(") and word.endswith(")"):
        return word[2:-1]
    return word


def read_columns(path, names=None):
    """Columns of a wrdata file, with or without its vector-name line."""
    rows, header = [], None
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                words = line.split()
                if not words:
                    continue
                try:
                    rows.append([float(word) for word in words])
                except ValueError:
                    if header is None and not rows:
                        header = [vector_name(word) for word in words]
                        continue
                    raise PlotError(f"{path}:{number}: not a number row: {line.strip()}")
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}")
    if len(rows) < 3 or any(len(row) != len(rows[0]) for row in rows):
        raise PlotError(f"{path}: fewer than 3 rows, or rows of unequal width")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: a value is not finite or the first column does not rise")
    if names is None:
        return data
    if header is None or any(name not in header for name in names):
        raise PlotError(f"{path}: the header does not name {', '.join(names)}")
    if len(header) != data.shape[1]:
        raise PlotError(f"{path}: {len(header)} names for {data.shape[1]} columns")
    return {name: data[:, header.index(name)] for name in header}


def find(folders, bench, name):
    """Each corner's file of one bench under the run folders, as {corner: path}."""
    found = {}
    for folder in folders:
        if not Path(folder).is_dir():
            raise PlotError(f"no run folder {folder}")
        for path in sorted(Path(folder).glob(f"**/{bench}/*/{name}")):
            corner = path.parent.name
            if corner not in CORNERS:
                continue
            if corner in found:
                raise PlotError(f"{name} at {corner} is in {found[corner]} and {path}")
            found[corner] = path
    if not found:
        raise PlotError(f"no {bench}/CORNER/{name} under {', '.join(map(str, folders))}")
    return {corner: found[corner] for corner in CORNERS if corner in found}


def butterworth_db(frequency, order=4, cutoff=CUTOFF):
    return -10 * np.log10(1 + (np.asarray(frequency) / cutoff) ** (2 * order))


def spectrum(time, values, f0, periods=1, count=40, points=100):
    """Harmonics 1..count of f0 in dB below the fundamental, over the last whole periods."""
    span = periods / f0
    if time[-1] - time[0] < span:
        raise PlotError(f"the record is shorter than {periods} period(s) of {f0:g} Hz")
    total = periods * points * count
    grid = time[-1] - span + span * np.arange(total) / total
    samples = np.interp(grid, time, values)
    lines = np.abs(np.fft.rfft(samples - samples.mean())) * 2 / total
    harmonics = lines[periods:periods * (count + 1):periods]
    if harmonics[0] <= 0:
        raise PlotError("no fundamental")
    return 20 * np.log10(np.maximum(harmonics / harmonics[0], 1e-12))


def first_rise(time, values, level):
    """Time at which values first cross level going up, interpolated, or None."""
    above = values >= level
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    if not len(starts):
        return None
    k = starts[0]
    return time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k])


def wake_events(waves):
    """Rise of each logic signal at half the logic supply, in us from the rise of en."""
    level = max(waves[name].max() for name in EVENTS) / 2
    times = {name: first_rise(waves["time"], waves[name], level) for name in EVENTS}
    if times["en"] is None:
        raise PlotError("en never rises")
    return {name: None if t is None else (t - times["en"]) * 1e6 for name, t in times.items()}


def figure(width=6.4, height=3.8):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    matplotlib.rcParams.update({"axes.titlesize": 10, "font.size": 9})
    return plt, plt.figure(figsize=(width, height), dpi=100)


def save(plt, fig, output, run_name):
    fig.tight_layout()
    fig.savefig(output, dpi=100, metadata={"Description": f"made by tools/plots.py from the {run_name}"})
    plt.close(fig)


def plot_response(run_name, output, folders):
    files = find(folders, "ac", "ac_response.txt")
    plt, fig = figure()
    axes = fig.add_subplot()
    for corner, path in files.items():
        data = read_columns(path)
        if data.shape[1] != 2:
            raise PlotError(f"{path}: not one frequency and one gain column")
        axes.semilogx(data[:, 0], data[:, 1], color=COLOURS[corner], label=corner)
    frequency = np.logspace(3, 7, 400)
    axes.semilogx(frequency, butterworth_db(frequency), "k--", linewidth=1,
                  label="ideal, 500 kHz")
    axes.set(xlim=(1e4, 1e7), ylim=(-90, 5), xlabel="frequency (Hz)",
             ylabel="gain re 10 kHz (dB)", title=f"Response at each corner\n{run_name}")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left")
    save(plt, fig, output, run_name)


def plot_spectrum(run_name, output, folders):
    files = find(folders, "thd", "thd.txt")
    plt, fig = figure()
    axes = fig.add_subplot()
    count = 40
    orders = np.arange(1, count + 1)
    for offset, (corner, path) in enumerate(files.items()):
        data = read_columns(path)
        if data.shape[1] != 2:
            raise PlotError(f"{path}: not one time and one value column")
        levels = spectrum(data[:, 0], data[:, 1], FUNDAMENTAL, count=count)
        shift = (offset - 1) * 0.2
        axes.vlines((orders + shift) * FUNDAMENTAL / 1e3, -140, levels,
                    color=COLOURS[corner], linewidth=1.2)
        axes.plot((orders + shift) * FUNDAMENTAL / 1e3, levels, "o", markersize=2.5,
                  color=COLOURS[corner], label=corner)
    axes.set(xlim=(0, (count + 1) * FUNDAMENTAL / 1e3), ylim=(-140, 5),
             xlabel="frequency (kHz)", ylabel="level re fundamental (dB)",
             title=f"Output spectrum, 100 mVpp at 50 kHz\n{run_name}")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper right")
    save(plt, fig, output, run_name)


def plot_wake(run_name, output, folders, corner="tt"):
    files = find(folders, "wake", "wake_events.txt")
    if corner not in files:
        raise PlotError(f"no wake_events.txt at {corner}")
    waves = read_columns(files[corner], ["time", "out", "vmid"] + EVENTS)
    events = wake_events(waves)
    time = waves["time"] * 1e6
    high = max(waves[name].max() for name in EVENTS)
    start = first_rise(waves["time"], waves["en"], high / 2) * 1e6
    plt, fig = figure(6.4, 4.6)
    top = fig.add_subplot(2, 1, 1)
    top.plot(time, waves["out"] - waves["vmid"], color="tab:blue", linewidth=1)
    for name in ("release", "ready"):
        if events[name] is not None:
            top.axvline(start + events[name], color="grey", linestyle=":", linewidth=1)
    top.set(ylabel="out - vmid (V)", xlim=(0, 30))
    fig.suptitle(f"Wake-up at {corner}, input at vmid + 50 mV\n{run_name}", fontsize=10)
    top.grid(True, linewidth=0.3)
    bottom = fig.add_subplot(2, 1, 2, sharex=top)
    for index, name in enumerate(EVENTS):
        base = 1.5 * (len(EVENTS) - 1 - index)
        bottom.plot(time, base + waves[name] / high, color="black", linewidth=1)
        rise = events[name]
        label = name if rise is None else f"{name} {rise:+.2f} us"
        bottom.text(30.3, base + 0.3, label, fontsize=8, va="center")
    bottom.set(xlabel="time (us)", yticks=[], xlim=(0, 30))
    bottom.grid(True, axis="x", linewidth=0.3)
    save(plt, fig, output, run_name)
    return events


def main(argv):
    kinds = {"response": plot_response, "spectrum": plot_spectrum, "wake": plot_wake}
    if len(argv) < 5 or argv[1] not in kinds:
        print("usage: plots.py response|spectrum|wake RUN_NAME OUTPUT.png RUN_FOLDER...",
              file=sys.stderr)
        return 2
    kind, run_name, output, folders = argv[1], argv[2], argv[3], argv[4:]
    try:
        result = kinds[kind](run_name, output, folders)
    except PlotError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    if kind == "wake":
        for name, rise in result.items():
            print(f"{name} rises {'never' if rise is None else f'at {rise:.3f} us'} after en")
    print(f"{output}: {Path(output).stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
