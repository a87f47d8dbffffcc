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
# function_short reads its settled levels over fewer periods, to end its run sooner
SHORT_PERIODS = 4
# CLK cycles from the release to READY
READY_CYCLES = 48
# how far the chopper phase's edges may stray from one CLK period on the macro
CHOP_TOLERANCE = 0.01
WAKE_FINAL_PERIODS = 10
WAKE_BAND = 0.01
COLUMNS = ("time", "out", "vref", "sig", "pd", "ready", "dvdd", "iavdd")


class DeadCircuit(Exception):
    """The circuit did not do what the bench drives it to do, so no figure is given."""


class BadWaves(Exception):
    """The waveform file is missing, short or garbled."""


# Reading

def read_waves(path, columns=COLUMNS):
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
    if absent := [name for name in columns if name not in names]:
        raise BadWaves(f"{path}: no column {', '.join(absent)}")
    if len(rows) < 10:
        raise BadWaves(f"{path}: only {len(rows)} rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BadWaves(f"{path}: a value is not finite")
    # a bench's own columns come along with the common ones
    waves = {name: table[:, names.index(name)] for name in columns}
    waves |= {name: table[:, index] for index, name in enumerate(names) if name not in waves}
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


def one_step(waves, end=None, periods=SETTLED_PERIODS):
    jumps = steps(waves)
    if len(jumps) != 1:
        raise BadWaves(f"expected one input step, found {len(jumps)}")
    when, before, after = jumps[0]
    end = float(waves["time"][-1]) if end is None else end
    first = settled(waves, "out", when, periods) - settled(waves, "vref", when, periods)
    second = settled(waves, "out", end, periods) - settled(waves, "vref", end, periods)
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


def power_down_rise(waves):
    """PD's first rising edge, or None where the run never powers down from running."""
    rises = crossings(waves["time"], waves["pd"] - waves["dvdd"] / 2, 0.0, rising=True)
    return rises[0] if rises else None


def function(waves, periods=SETTLED_PERIODS):
    """Gain over the two inputs, and where the run ends with PD rising, OUT's range from that edge on."""
    time = waves["time"]
    entry = power_down_rise(waves)
    when, end, first, second, size = one_step(waves, end=entry, periods=periods)
    check_alive(second - first, size)
    window = periods * CHOP_PERIOD
    high_low, high_high = extremes(time, waves["out"], when - window, when)
    low_low, low_high = extremes(time, waves["out"], end - window, end)
    figures = {"gain_db": 20 * math.log10((second - first) / size),
               "out_max_v": max(high_high, low_high), "out_min_v": min(high_low, low_low)}
    if entry is not None:
        if time[-1] - entry < 1e-6:
            raise BadWaves(f"the run ends {(time[-1] - entry) * 1e9:.0f} ns after PD rises")
        figures["entry_min_v"], figures["entry_max_v"] = extremes(time, waves["out"], entry, float(time[-1]))
    return figures


def function_short(waves):
    """The function figures on the macro, where the controller is transistors too. READY must rise
    once, and no sooner than its count after PD falls, or the controller lost its state and the
    run is not trusted."""
    fall = power_down_fall(waves)
    level = waves["ready"] - waves["dvdd"] / 2
    rises = [t for t in crossings(waves["time"], level, 0.0, rising=True) if t > fall]
    falls = [t for t in crossings(waves["time"], level, 0.0, rising=False) if t > fall]
    if len(rises) != 1 or falls or rises[0] < fall + READY_CYCLES / CLOCK_HZ:
        raise DeadCircuit(f"READY rose at {[round(t * 1e6, 2) for t in rises]} us and fell at "
                          f"{[round(t * 1e6, 2) for t in falls]} us after PD fell at {fall * 1e6:.2f} us")
    chop_in_step(waves, fall)
    return function(waves, SHORT_PERIODS)


def chop_in_step(waves, fall):
    """The chopper phase must switch on every CLK period from its first edge after PD falls to the
    end of the run. An edge out of step means that the controller's flops lost their state, which
    can leave READY high and move the gain by tenths of a dB, still inside its limits."""
    if "xdut.chop" not in waves:
        raise BadWaves("no column xdut.chop: the macro's deck writes the chopper phase")
    level = waves["xdut.chop"] - waves["dvdd"] / 2
    edges = sorted(t for rising in (True, False) for t in crossings(waves["time"], level, 0.0, rising=rising)
                   if t > fall)
    if len(edges) < 2:
        raise DeadCircuit("the chopper phase never switched after PD fell")
    period = 1.0 / CLOCK_HZ
    apart = [first for first, second in zip(edges, edges[1:]) if abs(second - first - period) > CHOP_TOLERANCE * period]
    if apart:
        raise DeadCircuit(f"the chopper phase left its CLK period at {[round(t * 1e6, 2) for t in apart[:5]]} us")
    if waves["time"][-1] - edges[-1] > (1.0 + CHOP_TOLERANCE) * period:
        raise DeadCircuit(f"the chopper phase stopped at {edges[-1] * 1e6:.2f} us")


def wake(waves):
    """Wake-up from PD falling with a constant input, then a check step of the input back to zero.

    The check step gives the gain free of the offset, which in a live circuit can move the
    wake's own final value by as much as the specification's offset allows."""
    time, out = waves["time"], waves["out"]
    start, end = power_down_fall(waves), float(time[-1])
    jumps = [jump for jump in steps(waves) if jump[0] > start]
    if len(jumps) != 1:
        raise BadWaves(f"expected one check step after PD falls, found {len(jumps)}")
    check, signal, after = jumps[0]
    final = settled(waves, "out", check, WAKE_FINAL_PERIODS)
    rest = settled(waves, "out", end, WAKE_FINAL_PERIODS)
    check_step(final - rest, NOMINAL_GAIN * (signal - after), "wake check step")
    band = WAKE_BAND * NOMINAL_GAIN * abs(signal)
    when, mean = sliding_average(time, out, CHOP_PERIOD)
    outside = np.nonzero((np.abs(mean - final) > band) & (when >= start) & (when <= check))[0]
    if len(outside) == 0:
        raise DeadCircuit("OUT was in its final band already when PD fell")
    settle = float(when[outside[-1]])
    if check - settle < WAKE_FINAL_PERIODS * CHOP_PERIOD:
        raise DeadCircuit(f"OUT left its band {(check - settle) * 1e6:.1f} us before the check step")
    rises = [t for t in crossings(time, waves["ready"] - waves["dvdd"] / 2, 0.0, rising=True) if t > start]
    if not rises:
        raise DeadCircuit("READY never rose")
    lowest, highest = extremes(time, out, start, end)
    figures = {"wake_us": (settle - start) * 1e6, "ready_us": (rises[0] - start) * 1e6,
               "ready_margin_us": (rises[0] - settle) * 1e6, "out_max_v": highest, "out_min_v": lowest}
    if "amp_hold" in waves:
        figures["hold_dev_mv"] = hold_deviation(waves, start) * 1e3
    return figures


def hold_deviation(waves, start):
    """OUT's largest distance from VREF while stage 2 is held, from PD falling to the release."""
    time = waves["time"]
    releases = [t for t in crossings(time, waves["amp_hold"] - waves["dvdd"] / 2, 0.0, rising=False) if t > start]
    if not releases:
        raise DeadCircuit("amp_hold never fell after PD, the controller never released")
    if np.interp(start, time, waves["amp_hold"]) < np.interp(start, time, waves["dvdd"]) / 2:
        raise DeadCircuit("amp_hold was already low when PD fell")
    low, high = extremes(time, waves["out"] - waves["vref"], start, releases[0])
    return max(high, -low)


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


def offset_tm01(waves):
    """The offset bench in TM=00, then the offset read in TM=01 once READY has risen again.

    READY falls at the TM change and rises when the new mode has settled. The tester's reading
    is the average over the chopper periods that start at that rise, divided by the gain of the
    TM=00 check step, as the tester divides by its measured gain."""
    time = waves["time"]
    start = power_down_fall(waves)
    level = waves["ready"] - waves["dvdd"] / 2
    rises = [t for t in crossings(time, level, 0.0, rising=True) if t > start]
    falls = [t for t in crossings(time, level, 0.0, rising=False) if t > start]
    if len(rises) < 2 or not falls or not rises[0] < falls[0] < rises[1]:
        raise DeadCircuit(f"READY rose {len(rises)} and fell {len(falls)} times, it must rise, fall at the TM change and rise again")
    change, ready = falls[0], rises[1]
    jumps = steps(waves)
    if len(jumps) != 1 or jumps[0][0] > change:
        raise BadWaves(f"expected one input step before the TM change, found {len(jumps)}")
    when, before, after = jumps[0]
    size = after - before
    first = settled(waves, "out", when) - settled(waves, "vref", when)
    second = settled(waves, "out", change) - settled(waves, "vref", change)
    check_step(second - first, NOMINAL_GAIN * size, "check step")
    gain = (second - first) / size

    read = ready + SETTLED_PERIODS * CHOP_PERIOD
    if read > time[-1]:
        raise BadWaves(f"the run ends {(time[-1] - ready) * 1e6:.1f} us after READY rose in TM=01, a reading takes {SETTLED_PERIODS * CHOP_PERIOD * 1e6:.0f} us")
    tested = settled(waves, "out", read) - settled(waves, "vref", read)
    if abs(tested) > abs(NOMINAL_GAIN * size) / 2:
        raise DeadCircuit(f"OUT still follows INP in TM=01, {tested * 1e3:.3f} mV from VREF")
    return {"vos_uv": tested / gain * 1e6, "vos_normal_uv": first / gain * 1e6}


# Supply ramp

RAMP_COLUMNS = ("avdd", "bias_ok", "chop", "amp_hold", "itop", "itail", "iload")
# as benches/ramp.sp, ramp_slow.sp and dip.sp drive the supplies
RAMP_START = 2.5e-6
RAMP_TIMES = {"ramp": 1e-3, "ramp_slow": 10e-3}
DIP_LEVEL = 1.2
DIP_READY_LOW = 2e-6
RAMP_SUPPLY_LOW = 1.62
BIAS_CURRENTS = ("itop", "itail", "iload")
BIAS_BAND = 0.05


def supply_columns(waves):
    """The supply records' own columns, which every ramp and dip run must have."""
    if absent := [name for name in RAMP_COLUMNS if name not in waves]:
        raise BadWaves(f"no column {', '.join(absent)}")
    return waves


def read_ramp_waves(path):
    return supply_columns(read_waves(path))


def ramp_figures(waves, ramp_time=RAMP_TIMES["ramp"]):
    """Event times from the start of the ramp, OUT's settling from its end, OUT's range from 1.62 V on.

    Digital levels are read at half the final DVDD, as the controller's input bridge does, since
    half the rising supply would find edges in the noise of the first few hundred millivolts."""
    time, avdd = waves["time"], waves["avdd"]
    ramp_end = RAMP_START + ramp_time
    end = float(time[-1])
    if end < ramp_end + 2 * WAKE_FINAL_PERIODS * CHOP_PERIOD:
        raise BadWaves(f"the run ends {(end - ramp_end) * 1e6:.1f} us after the ramp")
    jumps = [jump for jump in steps(waves) if jump[0] > ramp_end]
    if len(jumps) != 1:
        raise BadWaves(f"expected one check step after the ramp, found {len(jumps)}")
    check, signal, after = jumps[0]
    level = float(avdd[-1])
    if np.interp(RAMP_START, time, avdd) > 0.01 * level or abs(np.interp(ramp_end, time, avdd) / level - 1) > 0.01:
        raise BadWaves("AVDD does not ramp from 0 V at the start of the ramp to its final level at its end")
    threshold = waves["dvdd"][-1] / 2

    def edges(name, rising):
        return crossings(time, waves[name], threshold, rising)

    ok_rises = edges("bias_ok", True)
    if not ok_rises or waves["bias_ok"][-1] < threshold:
        raise DeadCircuit("bias_ok is not high at the end of the run")
    hold_falls = edges("amp_hold", False)
    if not hold_falls or waves["amp_hold"][-1] > threshold:
        raise DeadCircuit("amp_hold is still high at the end, the controller never released")
    release = hold_falls[-1]
    chop_rises = [t for t in edges("chop", True) if t > release]
    if not chop_rises:
        raise DeadCircuit("chop never rose after the release")

    # Bias: each unit current within 5 % of its final value. The one-period average drops the
    # spikes that each chopper edge puts on the sensors through their gate capacitance.
    settles = []
    for name in BIAS_CURRENTS:
        final = settled(waves, name, end, WAKE_FINAL_PERIODS)
        if not final > 0:
            raise DeadCircuit(f"{name} ends at {final * 1e6:.4f} uA")
        when, mean = sliding_average(time, waves[name], CHOP_PERIOD)
        outside = np.nonzero(np.abs(mean - final) > BIAS_BAND * final)[0]
        settles.append(float(when[outside[-1]]) if len(outside) else float(when[0]))
    bias_settle = max(settles)
    if end - bias_settle < WAKE_FINAL_PERIODS * CHOP_PERIOD:
        raise DeadCircuit(f"the bias left its band {(end - bias_settle) * 1e6:.1f} us before the end of the run")

    # OUT: one-period average within 1 % of the settled value before the check step, as in the
    # wake bench, and the check step's gain, which is free of the offset
    final = settled(waves, "out", check, WAKE_FINAL_PERIODS)
    rest = settled(waves, "out", end, WAKE_FINAL_PERIODS)
    check_step(final - rest, NOMINAL_GAIN * (signal - after), "ramp check step")
    band = WAKE_BAND * NOMINAL_GAIN * abs(signal)
    when, mean = sliding_average(time, waves["out"], CHOP_PERIOD)
    outside = np.nonzero((np.abs(mean - final) > band) & (when <= check))[0]
    if len(outside) == 0:
        raise DeadCircuit("OUT was in its final band from the start of the run")
    settle = float(when[outside[-1]])
    if check - settle < WAKE_FINAL_PERIODS * CHOP_PERIOD:
        raise DeadCircuit(f"OUT left its band {(check - settle) * 1e6:.1f} us before the check step")

    ready_rises = edges("ready", True)
    if not ready_rises:
        raise DeadCircuit("READY never rose")

    # the ss_cold level is 1.62 V itself, so look for it 1 mV short
    reached = crossings(time, avdd, RAMP_SUPPLY_LOW - 1e-3, rising=True)
    if not reached:
        raise BadWaves(f"AVDD never reaches {RAMP_SUPPLY_LOW} V")
    lowest, highest = extremes(time, waves["out"], reached[0], end)
    return {"bias_settle_us": (bias_settle - RAMP_START) * 1e6, "bias_ok_us": (ok_rises[0] - RAMP_START) * 1e6,
            "release_us": (release - RAMP_START) * 1e6, "chop_us": (chop_rises[0] - RAMP_START) * 1e6,
            "out_settle_us": (settle - ramp_end) * 1e6, "ready_us": (ready_rises[0] - RAMP_START) * 1e6,
            "ready_margin_us": (ready_rises[0] - settle) * 1e6, "ready_rises": len(ready_rises),
            "out_max_v": highest, "out_min_v": lowest}


def dip_figures(waves):
    """READY's fall after AVDD starts to dip, and its return against OUT's settling after the dip.

    The dip starts where AVDD leaves its level by 1 %, and READY and bias_ok are read at half
    of DVDD, which stays at its level."""
    time, avdd = waves["time"], waves["avdd"]
    start, end = power_down_fall(waves), float(time[-1])
    level = float(avdd[-1])
    threshold = float(waves["dvdd"][-1]) / 2
    falls = [t for t in crossings(time, avdd, 0.99 * level, rising=False) if t > start]
    if not falls:
        raise BadWaves("AVDD never dips after PD falls")
    dip = falls[0]
    back = [t for t in crossings(time, avdd, 0.99 * level, rising=True) if t > dip]
    if not back:
        raise BadWaves("AVDD does not come back from its dip")
    lowest = float(np.min(avdd[(time >= dip) & (time <= back[0])]))
    if abs(lowest - DIP_LEVEL) > 0.02:
        raise BadWaves(f"AVDD dips to {lowest:.3f} V, not {DIP_LEVEL} V")
    jumps = [jump for jump in steps(waves) if jump[0] > back[0]]
    if len(jumps) != 1:
        raise BadWaves(f"expected one check step after the dip, found {len(jumps)}")
    check, signal, after = jumps[0]
    if end - check < 2 * WAKE_FINAL_PERIODS * CHOP_PERIOD:
        raise BadWaves(f"the run ends {(end - check) * 1e6:.1f} us after the check step")

    if np.interp(dip, time, waves["ready"]) < threshold:
        raise DeadCircuit("READY was not high when the dip began")
    ready_falls = [t for t in crossings(time, waves["ready"], threshold, rising=False) if t > dip]
    if not ready_falls:
        raise DeadCircuit("READY never fell after the dip")
    ok_falls = [t for t in crossings(time, waves["bias_ok"], threshold, rising=False) if t > dip]
    if not ok_falls:
        raise DeadCircuit("bias_ok never fell after the dip")
    ready_rises = [t for t in crossings(time, waves["ready"], threshold, rising=True) if t > ready_falls[0]]
    if not ready_rises:
        raise DeadCircuit("READY never rose again after the dip")
    ok_rises = [t for t in crossings(time, waves["bias_ok"], threshold, rising=True) if t > ok_falls[0]]
    if not ok_rises:
        raise DeadCircuit("bias_ok never rose again after the dip")

    # OUT after the dip, in the wake bench's band about its value before the check step
    final = settled(waves, "out", check, WAKE_FINAL_PERIODS)
    rest = settled(waves, "out", end, WAKE_FINAL_PERIODS)
    check_step(final - rest, NOMINAL_GAIN * (signal - after), "dip check step")
    band = WAKE_BAND * NOMINAL_GAIN * abs(signal)
    when, mean = sliding_average(time, waves["out"], CHOP_PERIOD)
    outside = np.nonzero((np.abs(mean - final) > band) & (when >= dip) & (when <= check))[0]
    settle = float(when[outside[-1]]) if len(outside) else dip
    if check - settle < WAKE_FINAL_PERIODS * CHOP_PERIOD:
        raise DeadCircuit(f"OUT left its band {(check - settle) * 1e6:.1f} us before the check step")
    low, high = extremes(time, waves["out"], dip, check)
    return {"ready_low_us": (ready_falls[0] - dip) * 1e6, "bias_ok_low_us": (ok_falls[0] - dip) * 1e6,
            "bias_ok_back_us": (ok_rises[0] - dip) * 1e6, "out_settle_us": (settle - dip) * 1e6,
            "ready_back_us": (ready_rises[0] - dip) * 1e6, "ready_margin_us": (ready_rises[0] - settle) * 1e6,
            "ready_rises": len(ready_rises), "out_max_v": high, "out_min_v": low}


def ramp(waves):
    return ramp_figures(supply_columns(waves), RAMP_TIMES["ramp"])


def ramp_slow(waves):
    return ramp_figures(supply_columns(waves), RAMP_TIMES["ramp_slow"])


def dip(waves):
    return dip_figures(supply_columns(waves))


# Headroom sensor sweep

SENSOR_COLUMNS = ("time", "avdd", "vdd_level", "ok", "bias_ok", "icas")
# as benches/sensor_sweep.sp drives AVDD
SENSOR_TOP = 1.98
SENSOR_BOTTOM = 1.2
KNEE_DROP = 0.05
# ok clears bias_ok's timer within nanoseconds; the window allows for the crossings' interpolation
BIAS_OK_LEAD = 1e-6
BIAS_OK_FOLLOW = 5e-6
# When bias_ok falls, the stand-in holds stage 2 again, and that kicks the core's meter current
# for under a microsecond. A running median over 4 us (4 mV of AVDD) drops the kick.
KNEE_MEDIAN = 4e-6
KNEE_STEP = 50e-9


def running_median(time, value, start, stop, window=KNEE_MEDIAN, step=KNEE_STEP):
    """Centred running median on a uniform grid from start to stop."""
    grid = np.arange(start, stop, step)
    half = int(round(window / step / 2))
    samples = np.pad(np.interp(grid, time, value), half, mode="edge")
    return grid, np.median(np.lib.stride_tricks.sliding_window_view(samples, 2 * half + 1), axis=1)


def sensor_figures(waves):
    """AVDD where the sensor's ok falls as AVDD falls (trip) and rises as it rises (release), and the
    core cascode branch's knee, where its current first falls 5 % below its value at the corner's
    supply level (vdd_level, which the deck holds at {vdd}).

    ok and bias_ok swing with AVDD, so both are read at half of AVDD. The sensor must give exactly
    one edge each way, and bias_ok must fall with ok and rise again only after it."""
    time, avdd = waves["time"], waves["avdd"]
    turn = int(np.argmin(avdd))
    if max(abs(avdd[0] - SENSOR_TOP), abs(avdd[-1] - SENSOR_TOP), abs(avdd[turn] - SENSOR_BOTTOM)) > 0.01:
        raise BadWaves(f"AVDD runs {avdd[0]:.3f}, {avdd[turn]:.3f}, {avdd[-1]:.3f} V, "
                       f"not {SENSOR_TOP}, {SENSOR_BOTTOM}, {SENSOR_TOP} V")
    vdd = float(waves["vdd_level"][0])
    if np.ptp(waves["vdd_level"]) > 1e-6 or not SENSOR_BOTTOM < vdd <= SENSOR_TOP + 1e-3:
        raise BadWaves(f"the corner's level runs from {waves['vdd_level'].min():.4g} to "
                       f"{waves['vdd_level'].max():.4g} V, not within the sweep")
    start = float(time[np.nonzero(avdd[:turn + 1] >= avdd[0] - 1e-3)[0][-1]])
    bottom = float(time[turn])

    ok = waves["ok"] - avdd / 2
    if np.interp(start, time, ok) < 0:
        raise DeadCircuit(f"ok never rose in the hold at {SENSOR_TOP} V, the sensor never showed ok")
    rises = crossings(time, ok, 0.0, rising=True)
    falls = crossings(time, ok, 0.0, rising=False)
    down_falls, down_rises = [t for t in falls if start <= t <= bottom], [t for t in rises if start <= t <= bottom]
    up_rises, up_falls = [t for t in rises if t > bottom], [t for t in falls if t > bottom]
    if not down_falls:
        raise DeadCircuit(f"ok never fell as AVDD fell to {SENSOR_BOTTOM} V")
    if len(down_falls) > 1 or down_rises:
        raise DeadCircuit(f"ok fell {len(down_falls)} and rose {len(down_rises)} times as AVDD fell")
    if not up_rises:
        raise DeadCircuit(f"ok never rose again as AVDD rose to {SENSOR_TOP} V, the sensor never released")
    if len(up_rises) > 1 or up_falls:
        raise DeadCircuit(f"ok rose {len(up_rises)} and fell {len(up_falls)} times as AVDD rose")
    trip, release = down_falls[0], up_rises[0]

    level = waves["bias_ok"] - avdd / 2
    if np.interp(start, time, level) < 0:
        raise DeadCircuit(f"bias_ok never rose in the hold at {SENSOR_TOP} V")
    ok_falls = [t for t in crossings(time, level, 0.0, rising=False) if t > start]
    ok_rises = [t for t in crossings(time, level, 0.0, rising=True) if t > start]
    if not ok_falls or not trip - BIAS_OK_LEAD <= ok_falls[0] <= trip + BIAS_OK_FOLLOW:
        raise DeadCircuit("bias_ok did not fall with ok")
    if not ok_rises or ok_rises[0] < release or level[-1] < 0:
        raise DeadCircuit("bias_ok did not rise again after ok")
    if len(ok_falls) > 1 or len(ok_rises) > 1:
        raise DeadCircuit(f"bias_ok fell {len(ok_falls)} and rose {len(ok_rises)} times in the sweep")

    # AVDD falls monotonically from start to bottom, so the current is read against it there
    grid, current = running_median(time, waves["icas"], start, bottom)
    level = np.interp(grid, time, avdd)
    reference = float(np.interp(vdd, level[::-1], current[::-1]))
    if not reference > 0:
        raise DeadCircuit(f"the core's cascode branch carries {reference * 1e6:.4f} uA at {vdd} V")
    drops = crossings(grid, np.where(level <= vdd, current, reference), (1 - KNEE_DROP) * reference, rising=False)
    if not drops:
        raise BadWaves(f"the cascode current never fell {KNEE_DROP:.0%} below its value at {vdd} V, "
                       "so the sweep does not reach the knee")
    knee = float(np.interp(drops[0], time, avdd))
    trip_v, release_v = float(np.interp(trip, time, avdd)), float(np.interp(release, time, avdd))
    return {"trip_v": trip_v, "release_v": release_v, "knee_v": knee, "trip_margin_mv": (trip_v - knee) * 1e3}


# make sim-sensor_sweep runs the deck by its file name
BENCHES = {"offset": offset, "gain": gain, "function": function, "function_short": function_short, "wake": wake,
           "testmode": testmode, "offset_tm01": offset_tm01, "ramp": ramp, "ramp_slow": ramp_slow, "dip": dip,
           "sensor": sensor_figures, "sensor_sweep": sensor_figures, "offset_mux": offset}
# The input mux's short offset deck has no controller, so no PD, READY or DVDD
WAVE_COLUMNS = {"sensor": SENSOR_COLUMNS, "sensor_sweep": SENSOR_COLUMNS,
                "offset_mux": ("time", "out", "vref", "sig", "iavdd")}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[1]](read_waves(os.path.join(folder, "waves.txt"), WAVE_COLUMNS.get(argv[1], COLUMNS)))
    except (DeadCircuit, BadWaves) as error:
        print(f"{argv[1]}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
