#!/usr/bin/env python3
"""Figures from the waveforms that the transient benches write with wrdata."""
import math
import sys


class WaveError(Exception):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file: time, then one value column per vector."""
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                words = line.split()
                if not words:
                    continue
                try:
                    values = [float(w) for w in words]
                except ValueError:
                    raise WaveError(f"{path}:{number}: not a number row: {line.strip()}")
                if not all(math.isfinite(v) for v in values):
                    raise WaveError(f"{path}:{number}: value is not finite: {line.strip()}")
                rows.append(values)
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}")
    if len(rows) < 3:
        raise WaveError(f"{path}: too few rows ({len(rows)})")
    width = len(rows[0])
    if width < 2 or width % 2 or any(len(row) != width for row in rows):
        raise WaveError(f"{path}: rows are not time and value pairs of one width")
    time = [row[0] for row in rows]
    if any(b <= a for a, b in zip(time, time[1:])):
        raise WaveError(f"{path}: time does not rise")
    return time, [[row[k] for row in rows] for k in range(1, width, 2)]


def sample(time, values, at):
    """Linear interpolation of values at the times in 'at' (inside the record)."""
    out, index = [], 0
    for t in at:
        if t < time[0] or t > time[-1]:
            raise WaveError(f"time {t:g} s is outside the record {time[0]:g} to {time[-1]:g} s")
        while time[index + 1] < t:
            index += 1
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        out.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0))
    return out


def harmonics(time, values, f0, periods, count, points=64):
    """Amplitudes of harmonics 1..count of f0 over the last whole periods of the record."""
    span = periods / f0
    start = time[-1] - span
    total = periods * points * max(count, 1) * 2
    at = [start + span * k / total for k in range(total)]
    y = sample(time, values, at)
    result = []
    for order in range(1, count + 1):
        omega = 2 * math.pi * f0 * order
        re = sum(v * math.cos(omega * t) for v, t in zip(y, at)) * 2 / total
        im = sum(v * math.sin(omega * t) for v, t in zip(y, at)) * 2 / total
        result.append(math.hypot(re, im))
    return result


def thd_db(amplitudes):
    fundamental = amplitudes[0]
    if fundamental <= 0:
        raise WaveError("no fundamental")
    rest = math.sqrt(sum(a * a for a in amplitudes[1:]))
    if rest == 0:
        raise WaveError("harmonics are exactly zero, which no simulation gives")
    return 20 * math.log10(rest / fundamental)


def period_mean(time, values, period, step):
    """Mean over the trailing clock period at each point of a uniform grid.

    A clock-rate ripple is a steady-state feature of the output, not settling, so settling
    is judged on this mean.
    """
    count = int(round(period / step))
    if count < 2:
        raise WaveError("averaging period is shorter than two grid steps")
    grid = [time[0] + step * k for k in range(int((time[-1] - time[0]) / step) + 1)]
    # Rounding can put the last grid point a hair past the record's end.
    if grid[-1] > time[-1]:
        grid.pop()
    level = sample(time, values, grid)
    out_time, out_value, running = [], [], sum(level[:count])
    for k in range(count, len(level)):
        out_time.append(grid[k])
        out_value.append(running / count)
        running += level[k] - level[k - count]
    return out_time, out_value


def settle_time(time, values, start, end, tolerance, final_span):
    """Time from 'start' until the wave stays within tolerance of its final value.

    The final value is the mean over the last final_span seconds before 'end'.
    """
    if not time[0] <= start < end <= time[-1]:
        raise WaveError(f"window {start:g} to {end:g} s is not inside the record")
    time, values = zip(*[(t, v) for t, v in zip(time, values) if t <= end])
    tail = [v for t, v in zip(time, values) if t >= end - final_span]
    if not tail:
        raise WaveError("no samples in the final span")
    final = sum(tail) / len(tail)
    last_out = None
    for t, v in zip(time, values):
        if t >= start and abs(v - final) > tolerance:
            last_out = t
    if last_out is None:
        return 0.0, final
    if last_out >= end - final_span:
        raise WaveError("the wave has not settled by the final span")
    return last_out - start, final


def final_drift(time, values, end, span):
    """Mean of the final span's second half less the mean of its first half.

    A final value is only as good as the wave's stillness around it; a span of whole
    periods of the chopper phase in each half keeps its ripple out of the difference.
    """
    half = span / 2
    first = [v for t, v in zip(time, values) if end - span <= t < end - half]
    second = [v for t, v in zip(time, values) if end - half <= t <= end]
    if not first or not second:
        raise WaveError("no samples in a half of the final span")
    return sum(second) / len(second) - sum(first) / len(first)


def wake_settle(time, out, ready, level, start, end, tolerance, final_span, period):
    """Settling from the release of power-down, and ready against the settled output.

    The final value is the clock-period mean over the final span, which must be still to a
    tenth of the tolerance. Returns the settling time from start, the time from the output
    entering its band to ready rising (negative when ready is early) and the drift.
    """
    mean_time, mean_value = period_mean(time, out, period, period / 200)
    seconds, _ = settle_time(mean_time, mean_value, start, end, tolerance, final_span)
    drift = final_drift(time, out, end, final_span)
    if abs(drift) > tolerance / 10:
        raise WaveError(f"the output still moves by {drift * 1e3:.4f} mV over the final span")
    after = [(t, v) for t, v in zip(time, ready) if t >= start]
    rise = first_rise([t for t, _ in after], [v for _, v in after], level)
    return seconds, rise - (start + seconds), drift


def first_rise(time, values, level):
    """Time of the first rising crossing of level, interpolated."""
    for t0, t1, v0, v1 in zip(time, time[1:], values, values[1:]):
        if v0 < level <= v1:
            return t0 + (t1 - t0) * (level - v0) / (v1 - v0)
    raise WaveError(f"no rising crossing of {level:g}")


def ready_margin(time, out, ready, level, tolerance, final_span, period):
    """Time from a valid output (its clock-period mean settled to tolerance) to ready rising."""
    mean_time, mean_value = period_mean(time, out, period, period / 200)
    valid, _ = settle_time(mean_time, mean_value, mean_time[0], mean_time[-1], tolerance, final_span)
    return first_rise(time, ready, level) - (mean_time[0] + valid)


def clock_gap(time, out, ready, level, tolerance, final_span, period, restart):
    """Figures of a clock stop, on the clock-period mean of the output.

    Returns the time that ready is high while the output lies more than tolerance from its
    final value, and the time from the restart until the output is back within tolerance with
    ready high for the rest of the record.
    """
    mean_time, mean_value = period_mean(time, out, period, period / 200)
    step = mean_time[1] - mean_time[0]
    end = mean_time[-1]
    if not mean_time[0] <= restart < end - final_span:
        raise WaveError(f"restart at {restart:g} s is not inside the record before the final span")
    tail = [v for t, v in zip(mean_time, mean_value) if t >= end - final_span]
    final = sum(tail) / len(tail)
    high = [v > level for v in sample(time, ready, mean_time)]
    inside = [abs(v - final) <= tolerance for v in mean_value]

    early = step * sum(1 for on, good in zip(high, inside) if on and not good)

    last_bad = None
    for t, on, good in zip(mean_time, high, inside):
        if t >= restart and not (on and good):
            last_bad = t
    if last_bad is None:
        return early, 0.0, final
    if last_bad >= end - final_span:
        raise WaveError("the output is not settled with ready high by the final span")
    return early, last_bad + step - restart, final


def low_time(time, values, level, start, end):
    """Time within start..end that the wave spends at or below level, edges interpolated."""
    total = 0.0
    for t0, t1, v0, v1 in zip(time, time[1:], values, values[1:]):
        a, b = max(t0, start), min(t1, end)
        if b <= a:
            continue
        va = v0 + (v1 - v0) * (a - t0) / (t1 - t0)
        vb = v0 + (v1 - v0) * (b - t0) / (t1 - t0)
        if va <= level and vb <= level:
            total += b - a
        elif va <= level or vb <= level:
            cross = a + (b - a) * (level - va) / (vb - va)
            total += cross - a if va <= level else b - cross
    return total


def supply_step(time, out, ready, level, step_start, step_end, tolerance, final_span, period):
    """Figures of a supply step on a running filter.

    Returns the time that ready is low from its first rise to the record's end, and the time
    from the step's end until the output's clock-period mean stays within tolerance of its
    final value. Ready must be up before the step begins, or the step proves nothing.
    """
    rise = first_rise(time, ready, level)
    if rise >= step_start:
        raise WaveError(f"ready rose at {rise:g} s, after the step began at {step_start:g} s")
    low = low_time(time, ready, level, rise, time[-1])
    mean_time, mean_value = period_mean(time, out, period, period / 200)
    resettle, _ = settle_time(mean_time, mean_value, step_end, mean_time[-1], tolerance, final_span)
    return low, resettle


def band_entry(time, values, start, end, tolerance, final_span):
    """Time after which values stay within a fraction tolerance of their mean over the final span."""
    tail = [v for t, v in zip(time, values) if end - final_span <= t <= end]
    if not tail:
        raise WaveError("no samples in the final span")
    final = sum(tail) / len(tail)
    if final == 0:
        raise WaveError("final value is zero, so no band can be set around it")
    entry = start
    for t0, t1, v0, v1 in zip(time, time[1:], values, values[1:]):
        if t1 < start or t0 > end:
            continue
        if abs(v0 / final - 1) > tolerance:
            entry = t1
            if abs(v1 / final - 1) <= tolerance:
                edge = final * (1 + math.copysign(tolerance, v0 / final - 1))
                entry = t0 + (t1 - t0) * (edge - v0) / (v1 - v0)
    if entry >= end - final_span:
        raise WaveError("the wave has not entered its band by the final span")
    return entry


def lock_margin(time, ready, tails, level, start, end, tolerance, final_span, period):
    """Time from the last tail current entering its band for good until ready rises.

    The sampler kicks nb once a clock period, so each tail is judged on its clock-period
    mean, as the output is. Returns the margin and the time the last tail entered its band.
    """
    if not tails:
        raise WaveError("no tail current columns")
    if not time[0] <= start < end <= time[-1]:
        raise WaveError(f"window {start:g} to {end:g} s is not inside the record")
    entries = []
    for current in tails:
        mean_time, mean_value = period_mean(time, current, period, period / 200)
        entries.append(band_entry(mean_time, mean_value, max(start, mean_time[0]), end, tolerance, final_span))
    settled = max(entries)
    after = [(t, v) for t, v in zip(time, ready) if t >= start]
    rise = first_rise([t for t, _ in after], [v for _, v in after], level)
    return rise - settled, settled


def servo_margin(held, kick_from):
    """Phase margin of the sampled servo from its held values around a test kick.

    held holds vh once per update. The kick is the first step from index kick_from - 1 on
    that reaches a quarter of the largest there: a loop that takes out more than the whole
    error (a > 1) steps back by more than the kick, so the largest step need not be the kick.
    The servo must be still before it. The recovery is fitted by
    e[n+1] = e[n] - a e[n] - b e[n-1], taking the level before the kick as the loop's rest
    point, and the loop gain L(z) = (a z + b) / (z (z - 1)) is then swept round the unit
    circle. Returns the margin in degrees, a and b.
    """
    if kick_from < 1 or kick_from > len(held) - 4:
        raise WaveError("too few held values around the kick")
    steps = [b - a for a, b in zip(held, held[1:])]
    window = range(kick_from - 1, len(steps) - 2)
    largest = max(abs(steps[k]) for k in window)
    kick = next(k for k in window if abs(steps[k]) >= largest / 4)
    if kick > 0 and abs(steps[kick - 1]) > abs(steps[kick]) / 10:
        raise WaveError("the servo still moved before the kick")
    rest = held[kick]
    e0, e1, e2 = (held[kick + n] - rest for n in (1, 2, 3))
    if e0 == 0:
        raise WaveError("no kick in the held values")
    a = (e0 - e1) / e0
    b = ((1 - a) * e1 - e2) / e0
    for k in range(1, 20001):
        theta = math.pi * k / 20000
        z = complex(math.cos(theta), math.sin(theta))
        loop = (a * z + b) / (z * (z - 1))
        if abs(loop) <= 1:
            phase = math.degrees(math.atan2(loop.imag, loop.real))
            if phase > 0:
                phase -= 360
            return 180 + phase, a, b
    return 0.0, a, b


def main(argv):
    if len(argv) < 3:
        raise WaveError("usage: post.py thd|psrr|wake|ready|gap|servo|step|lock FILE [options]")
    kind, path = argv[1], argv[2]
    time, columns = read_wrdata(path)
    if kind == "thd":
        # post.py thd FILE F0 PERIODS INPUT_PEAK: out in column 1
        f0, periods, peak = float(argv[3]), int(argv[4]), float(argv[5])
        amplitudes = harmonics(time, columns[0], f0, periods, 5)
        print(f"thd_db = {thd_db(amplitudes):.3f}")
        print(f"gain_db = {20 * math.log10(amplitudes[0] / peak):.4f}")
    elif kind == "psrr":
        # post.py psrr FILE F0 PERIODS RIPPLE_PEAK
        f0, periods, peak = float(argv[3]), int(argv[4]), float(argv[5])
        amplitude = harmonics(time, columns[0], f0, periods, 1)[0]
        print(f"psrr_100k_db = {20 * math.log10(peak / amplitude):.2f}")
    elif kind == "wake":
        # post.py wake FILE LOGIC_SUPPLY START END TOLERANCE FINAL_SPAN CLOCK_PERIOD: out, then ready
        supply, start, end, tolerance, span, period = (float(v) for v in argv[3:9])
        if len(columns) < 2:
            raise WaveError("wake needs the output and ready columns")
        seconds, margin, drift = wake_settle(time, columns[0], columns[1], supply / 2, start, end,
                                             tolerance, span, period)
        ripple = [v for t, v in zip(time, columns[0]) if end - span <= t <= end]
        print(f"settle_us = {seconds * 1e6:.3f}")
        print(f"ready_valid_us = {margin * 1e6:.3f}")
        print(f"final_drift_mv = {drift * 1e3:.4f}")
        print(f"ripple_mvpp = {(max(ripple) - min(ripple)) * 1e3:.3f}")
    elif kind == "ready":
        # post.py ready FILE LOGIC_SUPPLY TOLERANCE FINAL_SPAN CLOCK_PERIOD: out, then ready
        supply, tolerance, span, period = (float(v) for v in argv[3:7])
        if len(columns) < 2:
            raise WaveError("ready needs the output and ready columns")
        margin = ready_margin(time, columns[0], columns[1], supply / 2, tolerance, span, period)
        print(f"ready_margin_us = {margin * 1e6:.3f}")
    elif kind == "gap":
        # post.py gap FILE LOGIC_SUPPLY RESTART TOLERANCE FINAL_SPAN CLOCK_PERIOD: out - vmid, then ready
        supply, restart, tolerance, span, period = (float(v) for v in argv[3:8])
        if len(columns) < 2:
            raise WaveError("gap needs the output and ready columns")
        early, recovery, _ = clock_gap(time, columns[0], columns[1], supply / 2, tolerance, span, period, restart)
        print(f"ready_unsettled_us = {early * 1e6:.3f}")
        print(f"restart_settle_us = {recovery * 1e6:.3f}")
    elif kind == "servo":
        # post.py servo FILE FIRST UPDATE COUNT KICK_AFTER: vh, held between updates
        first, update = float(argv[3]), float(argv[4])
        count, kick_after = int(argv[5]), float(argv[6])
        at = [first + update * k for k in range(count)]
        held = sample(time, columns[0], at)
        kick_from = sum(1 for t in at if t < kick_after)
        margin, a, b = servo_margin(held, kick_from)
        print(f"servo_a = {a:.4f}")
        print(f"servo_b = {b:.4f}")
        print(f"pm_bias_deg = {margin:.2f}")
    elif kind == "step":
        # post.py step FILE LOGIC_SUPPLY STEP_START STEP_END TOLERANCE FINAL_SPAN CLOCK_PERIOD:
        # out - vmid, then ready
        supply, step_start, step_end, tolerance, span, period = (float(v) for v in argv[3:9])
        if len(columns) < 2:
            raise WaveError("step needs the output and ready columns")
        low, resettle = supply_step(time, columns[0], columns[1], supply / 2, step_start, step_end,
                                    tolerance, span, period)
        print(f"ready_low_us = {low * 1e6:.3f}")
        print(f"resettle_us = {resettle * 1e6:.3f}")
    elif kind == "lock":
        # post.py lock FILE LOGIC_SUPPLY START END TOLERANCE FINAL_SPAN CLOCK_PERIOD COUNT:
        # ready, then COUNT tail currents
        supply, start, end, tolerance, span, period = (float(v) for v in argv[3:9])
        count = int(argv[9])
        if len(columns) != count + 1:
            raise WaveError(f"lock needs ready and {count} tail columns, the file has {len(columns)} columns")
        margin, settled = lock_margin(time, columns[0], columns[1:], supply / 2, start, end,
                                      tolerance, span, period)
        print(f"lock_margin_us = {margin * 1e6:.3f}")
        print(f"tails_settled_us = {(settled - start) * 1e6:.3f}")
    else:
        raise WaveError(f"unknown figure kind {kind}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (WaveError, ValueError, IndexError) as error:
        print(f"post.py: {error}", file=sys.stderr)
        sys.exit(1)
