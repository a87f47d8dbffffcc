#!/usr/bin/env python3
"""Model records: the real-number model's gain over the input range and its output spectrum, at each corner."""

import argparse
import concurrent.futures
import math
import os
import re
import shlex
import shutil
import sys
import time as clock

import numpy as np

import measure
import model
from records import table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = {"linearity": ("model_linearity_tb", "linearity.txt"), "spectrum": ("model_spectrum_tb", "spectrum.txt")}
CORNERS = ("tt", "ss_cold", "ff_hot")
# as the testbenches drive them
VREF = 0.9
LEVELS = 81
FIRST_LEVEL = -4e-3
LEVEL_STEP = 0.1e-3
SEED = 1
RECORD_S = 2.0
BAND = (0.5, 250.0)
CHOP_HZ = 1 / measure.CHOP_PERIOD
# The chopper tone is looked for this far from 120 kHz, and its power summed over the Hann
# window's main lobe and a bin either side
TONE_SEARCH_HZ = 1e3
TONE_BINS = 3
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


class RecordError(Exception):
    """A run failed, or its parameters or output are missing or garbled."""


# Reading

def read_parameters(path):
    """The corner's model parameters, the supplies and the file's first comment line."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    source = next((line.removeprefix("//").strip() for line in text.splitlines() if line.startswith("//")), "")
    defines = dict(re.findall(r"^`define\s+(\w+)\s+(.*?)\s*$", text, re.MULTILINE))
    needed = ("GROCA_VDD", "GROCA_DVDD", "GROCA_PARAMS", "GROCA_NOISE_NV_RTHZ")
    if absent := [name for name in needed if name not in defines]:
        raise RecordError(f"{path}: no `define {', '.join(absent)}")
    parameters = {}
    for name, value in re.findall(r"\.(\w+)\(([^()]*)\)", defines["GROCA_PARAMS"]):
        parameters[name] = number(value, f"{path}: {name}")
    if "GAIN" not in parameters:
        raise RecordError(f"{path}: GROCA_PARAMS has no GAIN")
    parameters["NOISE_NV_RTHZ"] = number(defines["GROCA_NOISE_NV_RTHZ"], f"{path}: GROCA_NOISE_NV_RTHZ")
    return {"source": source, "vdd": number(defines["GROCA_VDD"], f"{path}: GROCA_VDD"),
            "dvdd": number(defines["GROCA_DVDD"], f"{path}: GROCA_DVDD"), "parameters": parameters}


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{what}: not a number: {text}") from None
    if not math.isfinite(value):
        raise RecordError(f"{what}: not finite: {text}")
    return value


def read_columns(path, names, least):
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        if header != list(names):
            raise RecordError(f"{path}: the header is not '{' '.join(names)}'")
        rows = []
        for line_number, line in enumerate(handle, start=2):
            words = line.split()
            if len(words) != len(names):
                raise RecordError(f"{path}:{line_number}: {len(words)} columns, expected {len(names)}")
            rows.append([number(word, f"{path}:{line_number}") for word in words])
    if len(rows) < least:
        raise RecordError(f"{path}: {len(rows)} rows, at least {least} are needed")
    return np.array(rows).T


def read_levels(path):
    """Input level about VREF (V) and OUT's settled mean (V), one row a level."""
    level, out = read_columns(path, ("level_mv", "out_v"), 3)
    if np.any(np.diff(level) <= 0):
        raise RecordError(f"{path}: the levels do not rise")
    return level * 1e-3, out


def read_record(path):
    """Time (s) and OUT (V), uniformly sampled."""
    time, out = read_columns(path, ("time", "out"), 64)
    interval = sample_interval(time)
    if interval is None:
        raise RecordError(f"{path}: the samples are not evenly spaced")
    return time, out


def sample_interval(time):
    steps = np.diff(time)
    interval = float(np.median(steps))
    if not interval > 0 or np.max(np.abs(steps - interval)) > 1e-6 * interval + 1e-15:
        return None
    return interval


# Linearity

def linearity(level, out):
    """Least-squares line through OUT against the input level, and each level's distance from
    it referred to the input. The worst is the largest distance, with its sign."""
    slope, intercept = np.polyfit(level, out, 1)
    if not slope > 0:
        raise RecordError(f"OUT falls with the input (slope {slope:.4g} V/V)")
    deviation = (out - (intercept + slope * level)) / slope
    worst = int(np.argmax(np.abs(deviation)))
    return {"gain": float(slope), "gain_db": 20 * math.log10(slope),
            "offset_uv": (intercept - VREF) / slope * 1e6, "deviation_uv": deviation * 1e6,
            "worst_uv": float(deviation[worst]) * 1e6, "worst_mv": float(level[worst]) * 1e3,
            "out_low_v": float(np.interp(FIRST_LEVEL, level, out)),
            "out_high_v": float(np.interp(FIRST_LEVEL + (LEVELS - 1) * LEVEL_STEP, level, out))}


def check_levels(level):
    expected = FIRST_LEVEL + LEVEL_STEP * np.arange(LEVELS)
    if len(level) != LEVELS or np.max(np.abs(level - expected)) > 1e-9:
        raise RecordError(f"{len(level)} levels, the testbench steps {LEVELS} from -4 mV to +4 mV")


# Spectrum

def periodogram(value, interval):
    """One-sided density (V^2/Hz) of the whole record, mean removed, Hann window."""
    count = len(value)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    transform = np.fft.rfft((value - np.mean(value)) * window)
    density = 2 * np.abs(transform) ** 2 * interval / np.sum(window ** 2)
    density[0] /= 2
    if count % 2 == 0:
        density[-1] /= 2
    return np.fft.rfftfreq(count, interval), density


def band_power(frequency, density, low, high):
    """Integral of the density from low to high, by the trapezoid rule on the bins with the
    density interpolated at the edges, so a white density d gives d (high - low) exactly."""
    if not frequency[0] <= low < high <= frequency[-1]:
        raise RecordError(f"the band {low:g} to {high:g} Hz lies outside the spectrum (up to {frequency[-1]:g} Hz)")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    values = np.interp(points, frequency, density)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def tone(frequency, density, near):
    """Frequency and amplitude (V peak) of the largest tone within TONE_SEARCH_HZ of near,
    above the median floor around it."""
    around = np.nonzero(np.abs(frequency - near) <= TONE_SEARCH_HZ)[0]
    if len(around) < 4 * TONE_BINS:
        raise RecordError(f"the spectrum has too few bins near {near * 1e-3:g} kHz")
    peak = around[np.argmax(density[around])]
    lobe = np.arange(peak - TONE_BINS, peak + TONE_BINS + 1)
    floor = float(np.median(density[np.setdiff1d(around, lobe)]))
    resolution = frequency[1] - frequency[0]
    power = (np.sum(density[lobe]) - len(lobe) * floor) * resolution
    centre = float(np.sum(frequency[lobe] * density[lobe]) / np.sum(density[lobe]))
    return centre, math.sqrt(max(power, 0.0) * 2), lobe


def spectrum_figures(time, out, gain, noise_nv_rthz):
    interval = sample_interval(time)
    if interval is None:
        raise RecordError("the samples are not evenly spaced")
    frequency, density = periodogram(out, interval)
    low, high = BAND
    band = band_power(frequency, density, low, high)
    chop, amplitude, lobe = tone(frequency, density, CHOP_HZ)
    expected = noise_nv_rthz * 1e-9 * math.sqrt(high - low)
    noise = math.sqrt(band) / gain
    return {"noise_uvrms": noise * 1e6, "expected_uvrms": expected * 1e6, "noise_ratio": noise / expected,
            "density_nv_rthz": noise / math.sqrt(high - low) * 1e9,
            "chop_khz": chop * 1e-3, "ripple_mv": amplitude * 1e3,
            "triangle_mvpp": amplitude * math.pi ** 2 / 4 * 1e3,
            "out_mvpp": float(np.ptp(out)) * 1e3, "out_mvrms": float(np.std(out)) * 1e3,
            "offset_uv": (float(np.mean(out)) - VREF) / gain * 1e6,
            "resolution_hz": float(frequency[1]), "record_s": len(out) * interval, "gain": gain,
            "frequency": frequency, "density": density, "lobe": lobe}


def display_spectrum(frequency, density, lobe, per_decade=40):
    """The density averaged in bands of equal width on a log scale for the plot, except near
    the tone, whose bins are kept as they are so that it keeps its height."""
    keep = np.zeros(len(frequency), dtype=bool)
    keep[lobe[0] - 2 * TONE_BINS:lobe[-1] + 2 * TONE_BINS + 1] = True
    edges = 10 ** np.arange(math.log10(frequency[1]) - 0.5 / per_decade, math.log10(frequency[-1]) + 1 / per_decade,
                            1 / per_decade)
    index = np.digitize(frequency, edges)
    shown_frequency, shown_density = [], []
    for band in np.unique(index[1:]):
        picked = (index == band) & ~keep
        picked[0] = False
        if np.any(picked):
            shown_frequency.append(math.exp(np.mean(np.log(frequency[picked]))))
            shown_density.append(np.mean(density[picked]))
    shown_frequency = np.concatenate((shown_frequency, frequency[keep]))
    shown_density = np.concatenate((shown_density, density[keep]))
    order = np.argsort(shown_frequency)
    return shown_frequency[order], shown_density[order]


# Runs

def run_bench(folder, bench, overrides=()):
    """Compile and run one testbench in the corner's folder; returns its output file."""
    top, output = BENCHES[bench]
    try:
        model.run_testbench(folder, top, overrides)
    except model.BlockFailed as error:
        raise RecordError(str(error)) from None
    return os.path.join(os.path.abspath(folder), output)


def linearity_run(folder, parameters, record_s):
    level, out = read_levels(run_bench(folder, "linearity"))
    check_levels(level)
    return linearity(level, out) | {"level": level, "out": out}


def spectrum_run(folder, parameters, record_s):
    path = run_bench(folder, "spectrum", [("RECORD_S", record_s), ("SEED", SEED)])
    time, out = read_record(path)
    return spectrum_figures(time, out, parameters["GAIN"], parameters["NOISE_NV_RTHZ"])


def timed(job, folder, parameters, record_s):
    start = clock.monotonic()
    try:
        return job(folder, parameters, record_s), None, clock.monotonic() - start
    except (RecordError, OSError) as error:
        return None, str(error), clock.monotonic() - start


def run_corners(runs, corners, jobs, record_s):
    """Every corner's two runs, the long spectrum runs first; the results by (bench, corner)."""
    results = {}
    parameters = {}
    for corner in corners:
        folder = os.path.join(runs, corner)
        shutil.rmtree(folder, ignore_errors=True)
        os.makedirs(folder)
        source = os.path.join(ROOT, "model", "params", f"{corner}.svh")
        try:
            parameters[corner] = read_parameters(source)
            shutil.copy(source, os.path.join(folder, "groca_params.svh"))
        except RecordError as error:
            for bench in BENCHES:
                results[bench, corner] = (None, str(error), 0.0)
    work = [(bench, corner) for bench in ("spectrum", "linearity") for corner in corners if corner in parameters]
    jobs_for = {"spectrum": spectrum_run, "linearity": linearity_run}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(timed, jobs_for[key[0]], os.path.join(runs, key[1]),
                                    parameters[key[1]]["parameters"], record_s) for key in work}
        for key, future in futures.items():
            results[key] = future.result()
            figures, error, seconds = results[key]
            print(f"{key[0]} {key[1]}: {'ok' if error is None else error} ({seconds:.0f} s)", flush=True)
    return parameters, results


# Documents

def generated(command):
    return f"*Generated by `{command}` with `benches/model_records.py`. Edit the generator, not this file.*"


def value(number, digits):
    return f"{number:.{digits}f}"


def parameter_table(corners, parameters, names):
    rows = []
    for corner in corners:
        path = f"model/params/{corner}.svh"
        if corner in parameters:
            listed = parameters[corner]["parameters"]
            rows.append([corner, f"`{path}`", parameters[corner]["source"]]
                        + [f"{listed[name]:.6g}" if name in listed else "absent" for name in names])
        else:
            rows.append([corner, f"`{path}`", "unreadable"] + ["-"] * len(names))
    return table(["Corner", "Parameter file", "First line"] + names, rows)


def failure_row(corner, error, cells):
    return [corner] + ["-"] * cells + [f"failed: {error}"]


def linearity_document(command, runs, corners, parameters, results, plotted):
    lines = [generated(command), "", "# Model linearity", ""]
    lines.append(
        "The real-number model's gain was measured over the whole input range at each corner. INP steps from "
        "-4 mV to +4 mV about VREF (0.9 V) in 0.1 mV steps, 81 levels, after a normal power-up (PD falls, then "
        "READY rises). Each level is held 500 us, about 20 time constants at the slowest corner, and OUT is "
        "averaged over the last 12 chopper periods (100 us) of the level. The model's input noise is off in this "
        "record because it would scatter each mean by tens of uV at OUT and hide the shape of the gain, which is "
        "what the record is for. The model spectrum record has the noise.")
    lines.append("")
    lines.append(
        f"Each corner is one Icarus run of `benches/model_linearity_tb.sv` on the model `model/groca.sv` with "
        f"its controller `rtl/groca_ctrl.sv`, in `{runs}/<corner>`, with the corner's parameter file copied to "
        "`groca_params.svh`. Every figure below comes from the model, not from the transistor circuit.")
    lines += ["", parameter_table(corners, parameters, ["GAIN", "OFFSET_UV", "TAU_US"]), ""]
    lines.append(
        "The gain is the slope of the least-squares line through the 81 means, and the offset is where that line "
        "crosses VREF, referred to the input. The deviation of a level is its mean's distance from the line "
        "divided by the slope, and the largest is given with its sign and the level where it occurs.")
    rows = []
    for corner in corners:
        figures, error, _ = results["linearity", corner]
        if error is not None:
            rows.append(failure_row(corner, error, 7))
            continue
        rows.append([corner, value(figures["gain_db"], 4), value(figures["gain"], 3), value(figures["offset_uv"], 3),
                     f"{figures['worst_uv']:.3g}", value(figures["worst_mv"], 1), value(figures["out_low_v"], 5),
                     value(figures["out_high_v"], 5), "ok"])
    lines += ["", table(["Corner", "Gain (dB)", "Gain (V/V)", "Offset, input (uV)", "Largest deviation, input (uV)",
                         "At (mV)", "OUT at -4 mV (V)", "OUT at +4 mV (V)", "Run"], rows), ""]
    if plotted:
        lines += ["![OUT and its deviation from the line against the input, model](model_linearity.png)", "",
                  f"*Model, run `{runs}`, plotted by `{command}`. Top: OUT - VREF against the input at each "
                  "corner. Bottom: each level's deviation from its corner's line, referred to the input.*"]
    else:
        lines.append("No corner gave a record, so there is no plot.")
    return "\n".join(lines) + "\n"


def spectrum_document(command, runs, corners, parameters, results, record_s, plotted):
    lines = [generated(command), "", "# Model spectrum", ""]
    lines.append(
        f"The real-number model's output was recorded for {record_s:g} s of model time at each corner, with INP "
        f"at VREF (0.9 V), its input noise on (SEED {SEED}) and the chopper ripple on. The record starts 100 us "
        "after READY rises and samples OUT every 2 us. The model runs at a 100 ns step here instead of 20 ns, "
        "which still draws each half period of the 120 kHz ripple in about 42 steps. No input signal is applied "
        "because a tone in the band would have to be cut out of the noise integral, and the gain has its own record.")
    lines.append("")
    lines.append(
        f"Each corner is one Icarus run of `benches/model_spectrum_tb.sv` on the model `model/groca.sv` with its "
        f"controller `rtl/groca_ctrl.sv`, in `{runs}/<corner>`, with the corner's parameter file copied to "
        "`groca_params.svh`. Every figure below comes from the model, not from the transistor circuit.")
    lines += ["", parameter_table(corners, parameters, ["GAIN", "NOISE_NV_RTHZ", "RIPPLE_MVPP", "OFFSET_UV"]), ""]
    lines += ["## Noise", ""]
    lines.append(
        "The spectrum is a periodogram of the whole record with a Hann window, after the mean is removed, so its "
        "resolution is 1 / (record length). The noise is its integral from 0.5 Hz to 250 Hz, by the trapezoid "
        "rule with the density interpolated at the band's edges, divided by the GAIN parameter to refer it to "
        "the input. The sizing estimate is the one the parameters were derived from, NOISE_NV_RTHZ times "
        "sqrt(249.5 Hz). With one record of a few hundred bins in the band, the integral scatters by a few "
        "percent from seed to seed.")
    rows = []
    for corner in corners:
        figures, error, _ = results["spectrum", corner]
        if error is not None:
            rows.append(failure_row(corner, error, 5))
            continue
        rows.append([corner, value(figures["noise_uvrms"], 4), value(figures["expected_uvrms"], 4),
                     value(figures["noise_ratio"], 3), value(figures["density_nv_rthz"], 2),
                     value(figures["resolution_hz"], 3), "ok"])
    lines += ["", table(["Corner", "Noise 0.5-250 Hz, input (uVrms)", "Sizing estimate (uVrms)", "Ratio",
                         "Mean density in band, input (nV/rtHz)", "Resolution (Hz)", "Run"], rows), ""]
    lines += ["## Ripple and output", ""]
    lines.append(
        "The ripple tone is the largest tone within 1 kHz of 120 kHz. Its amplitude comes from the periodogram "
        "bins of the window's main lobe, with the median floor around them removed. A triangle with that "
        "fundamental has a peak-to-peak of pi^2 / 4 times the amplitude, which can be compared with the model's "
        "RIPPLE_MVPP. OUT's peak-to-peak and rms are taken over the whole record and include the noise. "
        "The offset is OUT's mean less VREF, divided by GAIN.")
    rows = []
    for corner in corners:
        figures, error, _ = results["spectrum", corner]
        if error is not None:
            rows.append(failure_row(corner, error, 7))
            continue
        rows.append([corner, value(figures["chop_khz"], 3), value(figures["ripple_mv"], 4),
                     value(figures["triangle_mvpp"], 3), value(parameters[corner]["parameters"]["RIPPLE_MVPP"], 3),
                     value(figures["out_mvpp"], 3), value(figures["out_mvrms"], 4), value(figures["offset_uv"], 2),
                     "ok"])
    lines += ["", table(["Corner", "Ripple tone (kHz)", "Tone at OUT (mV peak)", "Triangle of that tone (mVpp)",
                         "RIPPLE_MVPP", "OUT peak-to-peak (mV)", "OUT rms (mV)", "Offset, input (uV)", "Run"],
                        rows), ""]
    if plotted:
        lines += ["![Input-referred noise density of the model against frequency](model_spectrum.png)", "",
                  f"*Model, run `{runs}`, plotted by `{command}`. Input-referred density (OUT's density divided "
                  "by GAIN), averaged over bands of 1/40 decade, except within a few bins of the ripple tone, "
                  "which is drawn at the record's resolution. The shaded band is 0.5 Hz to 250 Hz. The smaller "
                  "tones at 140 kHz and 100 kHz are the ripple's third and fifth harmonics, folded by the 500 kHz "
                  "sampling.*"]
    else:
        lines.append("No corner gave a record, so there is no plot.")
    return "\n".join(lines) + "\n"


# Plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save_png(figure, path, colours=64):
    """Write the figure with an adaptive palette, which keeps a plot of this size well under 80 kB."""
    import io
    from PIL import Image
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=colours, method=Image.Quantize.MEDIANCUT)
    image.save(path, optimize=True)


def plot_linearity(path, runs, command, corners, results):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.2, 5.4), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    largest = 0.0
    for corner in corners:
        figures, error, _ = results["linearity", corner]
        if error is not None:
            continue
        level = figures["level"] * 1e3
        top.plot(level, (figures["out"] - VREF) * 1e3, ".-", color=COLOURS.get(corner), markersize=3, linewidth=0.8, label=corner)
        bottom.plot(level, figures["deviation_uv"], ".-", color=COLOURS.get(corner), markersize=3, linewidth=0.8)
        largest = max(largest, float(np.max(np.abs(figures["deviation_uv"]))))
    limit = max(1.0, 1.2 * largest)
    bottom.set_ylim(-limit, limit)
    top.set_ylabel("OUT - VREF (mV)")
    bottom.set_ylabel("Deviation, input (uV)")
    bottom.set_xlabel("INP - VREF (mV)")
    top.set_title(f"groca model, gain over the input range, run {runs}", fontsize=10)
    top.legend(fontsize=8)
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    figure.text(0.01, 0.005, f"model (Icarus), made by {command}", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    save_png(figure, path)
    plt.close(figure)


def plot_spectrum(path, runs, command, corners, results):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(7.2, 4.6), dpi=100)
    low, high = BAND
    axes.axvspan(low, high, color="0.9", label="0.5-250 Hz")
    axes.axvline(CHOP_HZ, color="0.5", linestyle="--", linewidth=0.8, label="chopper, 120 kHz")
    for corner in corners:
        figures, error, _ = results["spectrum", corner]
        if error is not None:
            continue
        frequency, density = display_spectrum(figures["frequency"], figures["density"], figures["lobe"])
        axes.loglog(frequency, np.sqrt(density) / figures["gain"] * 1e9, color=COLOURS.get(corner), linewidth=0.8,
                    label=f"{corner}, {figures['noise_uvrms']:.3f} uVrms in band")
    axes.set_xlim(0.5, 250e3)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred density (nV/rtHz)")
    axes.set_title(f"groca model, output spectrum referred to the input, run {runs}", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.text(0.01, 0.005, f"model (Icarus), made by {command}", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    save_png(figure, path)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder for the run folders, one a corner")
    parser.add_argument("doc", help="folder for the records and their plots")
    parser.add_argument("--corners", default=" ".join(CORNERS), help="corners in table order, separated by spaces")
    parser.add_argument("--jobs", type=int, default=2, help="runs at a time")
    parser.add_argument("--record", type=float, default=RECORD_S, help="spectrum record length (s)")
    parser.add_argument("--command", default="", help="the command that made the records, for their first line")
    arguments = parser.parse_args(argv[1:])
    command = arguments.command or " ".join(["python3", "benches/model_records.py"] + [shlex.quote(word) for word in argv[1:]])
    corners = arguments.corners.split()
    runs = os.path.relpath(arguments.runs, ROOT) if os.path.isabs(arguments.runs) else arguments.runs

    parameters, results = run_corners(arguments.runs, corners, arguments.jobs, arguments.record)
    os.makedirs(arguments.doc, exist_ok=True)
    plotted = {}
    for bench, plot in (("linearity", plot_linearity), ("spectrum", plot_spectrum)):
        plotted[bench] = any(results[bench, corner][1] is None for corner in corners)
        if plotted[bench]:
            plot(os.path.join(arguments.doc, f"model_{bench}.png"), runs, command, corners, results)
    with open(os.path.join(arguments.doc, "model_linearity.md"), "w") as handle:
        handle.write(linearity_document(command, runs, corners, parameters, results, plotted["linearity"]))
    with open(os.path.join(arguments.doc, "model_spectrum.md"), "w") as handle:
        handle.write(spectrum_document(command, runs, corners, parameters, results, arguments.record,
                                       plotted["spectrum"]))
    failed = [f"{bench} {corner}" for (bench, corner), (_, error, _) in results.items() if error is not None]
    if failed:
        print(f"model_records: failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
