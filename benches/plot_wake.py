#!/usr/bin/env python3
"""Wake-up plot for the datasheet: OUT after PD falls, transistor and model, from a signoff run folder."""

import os
import sys

import measure
from model_records import save_png
from records import drawn_cells

CORNERS = ("tt", "ss_cold", "ff_hot")
WAVES = {"transistor": os.path.join("transistor", "benches", "waves.txt"), "model": os.path.join("model", "waves.txt")}
STYLES = {"transistor": ("tab:blue", "-"), "model": ("tab:orange", "--")}
BEFORE = 10e-6


class WakePlotError(Exception):
    """The run folder or a waveform in it is missing or garbled."""


# Reading

def corner_paths(run, corner):
    folder = os.path.join(run, "spec", "model", corner)
    if not os.path.isdir(folder):
        raise WakePlotError(f"{folder}: no such folder, the run has no model bench at {corner}")
    return {kind: os.path.join(folder, path) for kind, path in WAVES.items()}


def read_wake(path):
    """OUT from BEFORE ahead of PD's fall to the check step, as time from the fall (s), raw and
    as its chopper-period mean, and READY's first rise after the fall."""
    try:
        waves = measure.read_waves(path)
        fall = measure.power_down_fall(waves)
        checks = [jump[0] for jump in measure.steps(waves) if jump[0] > fall]
    except measure.BadWaves as error:
        raise WakePlotError(str(error) if path in str(error) else f"{path}: {error}") from None
    time, end = waves["time"], float(waves["time"][-1])
    stop = checks[0] if checks else end
    rises = [t for t in measure.crossings(time, waves["ready"] - waves["dvdd"] / 2, 0.0, rising=True) if t > fall]
    if not rises:
        raise WakePlotError(f"{path}: READY never rises after PD falls")
    if fall - time[0] < BEFORE:
        raise WakePlotError(f"{path}: PD falls {(fall - time[0]) * 1e6:.1f} us into the run, {BEFORE * 1e6:.0f} us are shown before it")
    shown = (time >= fall - BEFORE) & (time <= stop)
    when, mean = measure.sliding_average(time, waves["out"], measure.CHOP_PERIOD)
    averaged = (when >= fall - BEFORE + measure.CHOP_PERIOD) & (when <= stop)
    return {"time": time[shown] - fall, "out": waves["out"][shown], "mean_time": when[averaged] - fall,
            "mean": mean[averaged], "ready": rises[0] - fall, "stop": stop - fall}


def read_run(run):
    if not os.path.isdir(run):
        raise WakePlotError(f"{run}: no such folder")
    return {corner: {kind: read_wake(path) for kind, path in corner_paths(run, corner).items()} for corner in CORNERS}


def transistor_label(run):
    drawn = drawn_cells(run)
    if drawn:
        return f"transistor (schematic, {', '.join(drawn)} extracted)"
    return "transistor (schematic)"


# Plot

def plot(run, output, wakes, name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    names = {"transistor": transistor_label(run), "model": "model (Icarus)"}
    figure, rows = plt.subplots(len(CORNERS), 1, figsize=(7.2, 7.6), dpi=100, sharex=True)
    for axes, corner in zip(rows, CORNERS):
        for kind, wake in wakes[corner].items():
            colour, line = STYLES[kind]
            axes.plot(wake["time"] * 1e6, wake["out"], color=colour, linewidth=0.4, alpha=0.35)
            axes.plot(wake["mean_time"] * 1e6, wake["mean"], color=colour, linestyle=line, linewidth=1.2,
                      label=f"{names[kind]}, chopper-period mean")
            axes.axvline(wake["ready"] * 1e6, color=colour, linestyle=":", linewidth=1.0,
                         label=f"READY rises, {kind}")
        ready = ", ".join(f"{kind} {wake['ready'] * 1e6:.1f} us" for kind, wake in wakes[corner].items())
        axes.set_title(f"{corner}, READY rises: {ready}", fontsize=9, loc="left")
        axes.set_ylabel("OUT (V)")
        axes.grid(True, linewidth=0.3)
    rows[0].legend(fontsize=7, loc="lower right")
    rows[-1].set_xlabel("Time from PD falling (us), 1 mV at INP")
    figure.suptitle(f"groca wake-up, transistor and model, {name}", fontsize=10)
    figure.text(0.01, 0.005, f"raw OUT drawn faint, made by benches/plot_wake.py from {name}",
                fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.015, 1, 1))
    save_png(figure, output)
    plt.close(figure)


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: plot_wake.py RUN_FOLDER OUTPUT.png [RUN_NAME]", file=sys.stderr)
        return 2
    run, output = argv[1].rstrip("/"), argv[2]
    name = argv[3] if len(argv) == 4 else f"run {run}"
    try:
        wakes = read_run(run)
    except WakePlotError as error:
        print(f"plot_wake: {error}", file=sys.stderr)
        return 1
    plot(run, output, wakes, name)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
