#!/usr/bin/env python3
"""Figures of the whole-circuit benches, read from the waveforms that their decks write."""

import math
import os
import sys

import numpy as np

CLOCK_HZ = 240e3
CHOP_PERIOD = 2 / CLOCK_HZ
NOMINAL_GAIN = 100.0
ALIVE_TOLERANCE = 0.023
SETTLED_PERIODS = 12
WAKE_FINAL_PERIODS = 10
WAKE_BAND = 0.01
COLUMNS = ("time", "out", "vref", "sig", "pd", "ready", "dvdd", "iavdd")


class DeadCircuit(Exception):
    """The circuit did not do what the bench drives it to do, so no figure is given."""


class BadWaves(Exception):
    """The waveform file is missing, short or garbled."""


# Reading

def read_waves(path):
    """ngspice wrdata output with one time column and a header of vector names."""
    if not os.path.isfile(path):
        raise BadWaves(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(header):
                raise BadWaves(f"{path}:{number}: {len(words)} columns, the header has {len(header)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise BadWaves(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    names = [name.lower().removeprefix("v(").removesuffix(")") for name in header]
    if absent := [name for name in COLUMNS if name not in names]:
        raise BadWaves(f"{path}: no column {', '.join(absent)}")
    if len(rows) < 10:
        raise BadWaves(f"{path}: only {len(rows)} rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BadWaves(f"{path}: a value is not finite")
    waves = {name: table[:, names.index(name)] for name in COLUMNS}
    intervals = np.diff(waves["time"])
    if np.any(intervals < 0):
        raise BadWaves(f"{path}: time runs backwards")
    # ngspice writes a breakpoint twice; keep the later point of each pair
    keep = np.concatenate((intervals > 0, [True]))
    return {name: values[keep] for name, values in waves.items()}


# Waveform arithmetic

def average(time, value, start, stop):
    """Mean of a piecewise-linear waveform over [start, stop]."""
    if start < time[0] - 1e-12 or stop > time[-1] + 1e-12 or stop <= start:
        raise BadWaves(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start))


def extremes(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    values = np.concatenate((value[inside], np.interp([start, stop], time, value)))
    return float(values.min()), float(values.max())


def settled(waves, name, stop, periods=SETTLED_PERIODS):
    """Average over whole chopper periods ending at stop."""
    return average(waves["time"], waves[name], stop - periods * CHOP_PERIOD, stop)


def crossings(time, value, level, rising):
    """Times at which value crosses level in the given direction, by linear interpolation."""
    above = value > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for index in edges:
        if above[index + 1] != rising:
            continue
        t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
        found.append(float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)))
    return found


def steps(waves, smallest=0.2e-3, settle=1e-6):
    """Times at which the bench's input signal jumps, with the level before and after.

    The source's edge may be cut anywhere by the simulator's time points, so a jump is read
    from the signal's level a little before its first point and a little after its last."""
    time, signal = waves["time"], waves["sig"]
    moving = np.nonzero(np.abs(np.diff(signal)) > smallest / 10)[0]
    events = []
    for index in moving:
        if events and time[index] - events[-1][1] < settle:
            events[-1][1] = float(time[index + 1])
        else:
            events.append([float(time[index]), float(time[index + 1])])
    jumps = []
    for start, stop in events:
        before, after = np.interp([start - settle / 2, stop + settle / 2], time, signal)
        if abs(after - before) > smallest / 2:
            jumps.append((start, float(before), float(after)))
    return jumps


def power_down_fall(waves):
    falls = crossings(waves["time"], waves["pd"] - waves["dvdd"] / 2, 0.0, rising=False)
    if not falls:
        raise BadWaves("PD never falls in this run")
    return falls[0]


def sliding_average(time, value, period, step=10e-9):
    """One-period running mean, on a uniform grid, at the end of each window."""
    grid = np.arange(time[0], time[-1], step)
    samples = np.interp(grid, time, value)
    running = np.concatenate(([0.0], np.cumsum((samples[1:] + samples[:-1]) * step / 2)))
    width = int(round(period / step))
    return grid[width:], (running[width:] - running[:-width]) / (width * step)


def check_step(measured, expected, what):
    if not math.isfinite(measured) or abs(measured / expected - 1) > ALIVE_TOLERANCE:
        raise DeadCircuit(f"{what}: the output moved {measured * 1e3:.3f} mV for an expected {expected * 1e3:.3f} mV")


# Benches

def check_alive(moved, size):
    """A gain bench fails outright where the output follows its step at less than half the gain, or inverted."""
    if not math.isfinite(moved) or moved / size < 0.5 * NOMINAL_GAIN:
        raise DeadCircuit(f"the output moved {moved * 1e3:.3f} mV for a {size * 1e3:.3f} mV step")


def one_step(waves):
    jumps = steps(waves)
    if len(jumps) != 1:
        raise BadWaves(f"expected one input step, found {len(jumps)}")
    when, before, after = jumps[0]
    end = float(waves["time"][-1])
    first = settled(waves, "out", when) - settled(waves, "vref", when)
    second = settled(waves, "out", end) - settled(waves, "vref", end)
    return when, end, first, second, after - before


def offset(waves):
    when, end, first, second, size = one_step(waves)
    gain = (second - first) / size
    check_step(second - first, NOMINAL_GAIN * size, "check step")
    low, high = extremes(waves["time"], waves["out"], when - SETTLED_PERIODS * CHOP_PERIOD, when)
    current = settled(waves, "iavdd", when)
    return {"vos_uv": first / gain * 1e6, "ripple_mvpp": (high - low) * 1e3, "iavdd_ua": current * 1e6}


def gain(waves):
    when, end, first, second, size = one_step(waves)
    check_alive(second - first, size)
    return {"gain_db": 20 * math.log10((second - first) / size)}


def function(waves):
    when, end, first, second, size = one_step(waves)
    check_alive(second - first, size)
    window = SETTLED_PERIODS * CHOP_PERIOD
    high_low, high_high = extremes(waves["time"], waves["out"], when - window, when)
    low_low, low_high = extremes(waves["time"], waves["out"], end - window, end)
    return {"gain_db": 20 * math.log10((second - first) / size),
            "out_max_v": max(high_high, low_high), "out_min_v": min(high_low, low_low)}


def wake(waves):
    time, out = waves["time"], waves["out"]
    start, end = power_down_fall(waves), float(time[-1])
    signal = settled(waves, "sig", end)
    initial = average(time, out, time[0], start)
    final = settled(waves, "out", end, WAKE_FINAL_PERIODS)
    check_step(final - initial, NOMINAL_GAIN * signal, "wake")
    band = WAKE_BAND * NOMINAL_GAIN * abs(signal)
    when, mean = sliding_average(time, out, CHOP_PERIOD)
    outside = np.nonzero((np.abs(mean - final) > band) & (when >= start))[0]
    if len(outside) == 0:
        raise DeadCircuit("OUT was in its final band already when PD fell")
    settle = float(when[outside[-1]])
    if end - settle < WAKE_FINAL_PERIODS * CHOP_PERIOD:
        raise DeadCircuit(f"OUT left its band {(end - settle) * 1e6:.1f} us before the end of the run")
    rises = [t for t in crossings(time, waves["ready"] - waves["dvdd"] / 2, 0.0, rising=True) if t > start]
    if not rises:
        raise DeadCircuit("READY never rose")
    return {"wake_us": (settle - start) * 1e6, "ready_us": (rises[0] - start) * 1e6,
            "ready_margin_us": (rises[0] - settle) * 1e6}


def testmode(waves):
    time = waves["time"]
    start = power_down_fall(waves)
    level = waves["ready"] - waves["dvdd"] / 2
    rises = [t for t in crossings(time, level, 0.0, rising=True) if t > start]
    falls = [t for t in crossings(time, level, 0.0, rising=False) if t > start]
    if len(rises) < 2 or not falls or falls[0] < rises[0]:
        raise DeadCircuit(f"READY shows {len(rises)} settled half periods, two are needed")
    first_end = falls[0]
    second_end = next((t for t in falls if t > rises[1]), float(time[-1]))
    reference = settled(waves, "vref", first_end)
    first = settled(waves, "out", first_end)
    second = settled(waves, "out", second_end)
    step = reference / 900
    check_step(first - second, NOMINAL_GAIN * step, "test-mode step")
    return {"gain_db": 20 * math.log10((first - second) / step)}


BENCHES = {"offset": offset, "gain": gain, "function": function, "wake": wake, "testmode": testmode}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[1]](read_waves(os.path.join(folder, "waves.txt")))
    except (DeadCircuit, BadWaves) as error:
        print(f"{argv[1]}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
