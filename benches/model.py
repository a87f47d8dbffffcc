#!/usr/bin/env python3
"""Model bench: block runs at the corner give the real-number model's parameters, then the
model's wake-up in Icarus is compared with the transistor wake-up of the whole macro."""

import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
MODEL_SOURCES = ("model/groca.sv", "rtl/groca_ctrl.sv", "benches/model_clock.sv")
NOISE_BAND_HZ = 249.5
SIGNAL = 1e-3


class BlockFailed(Exception):
    """A block run crashed or printed no figure."""


# Decks

def strip_supplies(line):
    """A deck's own .param of vdd or dvdd would override the corner's, so it is dropped."""
    if not line.lower().startswith(".param"):
        return line
    kept = [word for word in line.split()[1:] if not re.match(r"d?vdd=", word, re.IGNORECASE)]
    return ".param " + " ".join(kept) if kept else None


def prepare(deck, folder, header, netlist):
    """Copy a bench deck and the files that it includes into folder, with the corner's
    models and cells in place of the deck's own, and $ROOT and $PDK_ROOT filled in."""
    for sub in ("benches", "spice"):
        os.makedirs(os.path.join(folder, sub), exist_ok=True)
    fills = {"$ROOT": ROOT, "$PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}
    for sub, suffix in (("benches", ".spice"), ("spice", ".spice")):
        for name in os.listdir(os.path.join(ROOT, sub)):
            if name.endswith(suffix):
                text = open(os.path.join(ROOT, sub, name)).read()
                lines = [strip_supplies(line) for line in fill(text, fills).splitlines()]
                with open(os.path.join(folder, sub, name), "w") as handle:
                    handle.write("\n".join(line for line in lines if line is not None) + "\n")
    supplies = [line for line in open(header).read().splitlines()
                if re.match(r"\.param\s+d?vdd=", line, re.IGNORECASE)]
    lines = fill(open(os.path.join(ROOT, "benches", deck)).read(), fills).splitlines()
    body = []
    for line in lines[1:]:
        if line.startswith(".lib ") or line.startswith(".include ../build/xschem/"):
            continue
        line = strip_supplies(line)
        if line is None:
            continue
        if line.strip().lower() == ".end":
            body.extend(supplies)
        body.append(line)
    path = os.path.join(folder, "benches", deck)
    with open(path, "w") as handle:
        handle.write("\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n")
    with open(os.path.join(folder, "benches", ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    return path


def fill(text, fills):
    for key, value in fills.items():
        text = text.replace(key, value)
    return text


def start(deck, folder, header, netlist):
    path = prepare(deck, folder, header, netlist)
    log = open(os.path.join(folder, "run.log"), "w")
    return subprocess.Popen(["ngspice", "-b", os.path.basename(path)], cwd=os.path.dirname(path),
                            stdout=log, stderr=subprocess.STDOUT)


def finish(process, folder, names):
    """Wait for a run and read the figures that it printed as "name = number"."""
    if process.wait() != 0:
        raise BlockFailed(f"{folder}: ngspice exited with {process.returncode}")
    text = open(os.path.join(folder, "run.log")).read()
    figures = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
        if not found:
            raise BlockFailed(f"{folder}: no figure {name} in run.log")
        figures[name] = float(found[-1])
    return figures


# Block figures

def loop_figures(path):
    """Static loop: slew rates and output limits from the 40 mV steps of the large-signal run."""
    table = np.loadtxt(path, skiprows=1)
    time, out = table[:, 0], table[:, 1]
    rising = (time > 220e-6) & (time < 320e-6)
    falling = time > 320e-6
    slope = np.gradient(out, time)
    high = measure.average(time, out, 300e-6, 320e-6)
    low = measure.average(time, out, 400e-6, 420e-6)
    if not high - low > 1.0:
        raise measure.DeadCircuit(f"the 40 mV steps moved OUT only {high - low:.3f} V")
    return {"slew_v_per_us": min(slope[rising].max(), -slope[falling].min()) * 1e-6,
            "out_max_v": high, "out_min_v": low}


def release_fit(time, out, release, period=measure.CHOP_PERIOD):
    """Final value, time constant and lead of the settling after release, fitted to the
    chopper-period mean of OUT (about VREF) as final - deficit exp(-t / tau). The mean over one
    period of an exponential is the exponential times (tau / T) (exp(T / tau) - 1), which is
    divided out before the deficit is extrapolated back to release."""
    when, mean = measure.sliding_average(time, out, period)
    picked = when > release + period
    if np.count_nonzero(picked) < 100:
        raise measure.BadWaves("the run ends too soon after release to fit its settling")
    since, level = when[picked] - release, mean[picked]

    def solve(tau):
        basis = np.column_stack([np.ones_like(since), -np.exp(-since / tau)])
        (final, deficit), *_ = np.linalg.lstsq(basis, level, rcond=None)
        return final, deficit, float(np.sum((basis @ [final, deficit] - level) ** 2))

    # golden-section search on log(tau), from 1 us to 1 ms
    low, high = math.log(1e-6), math.log(1e-3)
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if solve(math.exp(left))[2] < solve(math.exp(right))[2]:
            high = right
        else:
            low = left
    tau = math.exp((low + high) / 2)
    final, deficit, _ = solve(tau)
    if not (final > 0 and deficit > 0) or tau > 0.5e-3:
        raise measure.DeadCircuit("the output did not settle towards its final value after release")
    at_release = deficit / (tau / period * (math.exp(period / tau) - 1))
    return tau, tau * math.log(final / at_release)


def release_figures(waves, gain):
    """Chopped amplifier released from its hold: bias_ok, settling, offset and ripple."""
    time = waves["time"]
    pd_fall = measure.crossings(time, waves["pd"] - waves["avdd"] / 2, 0.0, rising=False)
    ok_rise = measure.crossings(time, waves["bias_ok"] - waves["avdd"] / 2, 0.0, rising=True)
    release = measure.crossings(time, waves["amp_hold"] - waves["avdd"] / 2, 0.0, rising=False)
    if not pd_fall or not ok_rise or not release:
        raise measure.DeadCircuit("PD, bias_ok or the hold never switched")
    end = float(time[-1])
    signal = waves["out_signal"] - waves["vref"]
    zero = waves["out_zero"] - waves["vref"]
    final_signal = measure.average(time, signal, end - 10 * measure.CHOP_PERIOD, end)
    final_zero = measure.average(time, zero, end - 10 * measure.CHOP_PERIOD, end)
    measure.check_step(final_signal - final_zero, gain * SIGNAL, "release step")
    tau, lead = release_fit(time, signal - final_zero, release[0])
    low, high = measure.extremes(time, waves["out_zero"], end - 10 * measure.CHOP_PERIOD, end)
    current = measure.average(time, waves["iavdd"], end - 10 * measure.CHOP_PERIOD, end) / 2
    leakage = measure.average(time, waves["iavdd"], 0.5e-6, pd_fall[0] - 0.1e-6) / 2
    return {"bias_ok_us": (ok_rise[0] - pd_fall[0]) * 1e6, "tau_us": tau * 1e6, "lead_us": lead * 1e6,
            "offset_uv": final_zero / gain * 1e6, "ripple_mvpp": (high - low) * 1e3,
            "run_ua": current * 1e6, "powerdown_na": leakage * 1e9}


def read_table(path, names):
    table = np.loadtxt(path, skiprows=1)
    if table.ndim != 2 or table.shape[1] != len(names) or len(table) < 10:
        raise measure.BadWaves(f"{path}: expected {len(names)} columns")
    return {name: table[:, index] for index, name in enumerate(names)}


# Model

def write_parameters(path, figures, vdd, dvdd, corner):
    parameters = [("GAIN", figures["gain"]), ("TAU_US", figures["tau_us"]),
                  ("RELEASE_LEAD_US", figures["lead_us"]), ("SLEW_V_PER_US", figures["slew_v_per_us"]),
                  ("OUT_MIN_V", figures["out_min_v"]), ("OUT_MAX_V", figures["out_max_v"]),
                  ("OFFSET_UV", figures["offset_uv"]), ("RIPPLE_MVPP", figures["ripple_mvpp"]),
                  ("BIAS_OK_US", figures["bias_ok_us"]), ("RUN_UA", figures["run_ua"]),
                  ("POWERDOWN_NA", figures["powerdown_na"])]
    listed = ", ".join(f".{name}({value:.6g})" for name, value in parameters)
    with open(path, "w") as handle:
        handle.write(f"// groca model parameters at {corner}, written by benches/model.py from its block runs\n")
        handle.write(f"`define GROCA_VDD {vdd}\n`define GROCA_DVDD {dvdd}\n")
        handle.write(f"`define GROCA_PARAMS {listed}\n")
        handle.write(f"`define GROCA_NOISE_NV_RTHZ {figures['noise_nv_rthz']:.6g}\n")


def log_reason(path):
    """The log's first error line, or its last line. Icarus puts a $fatal message ahead of a
    line of time and scope."""
    if not os.path.isfile(path):
        return "no log"
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    errors = [line for line in lines if line.startswith("FATAL") or "error" in line.lower()]
    return errors[0] if errors else lines[-1] if lines else "the log is empty"


def run_testbench(folder, top, overrides=()):
    """Compile benches/TOP.sv with the model in folder, where groca_params.svh is, and run it
    there. Overrides are (name, value) pairs for the testbench's own parameters."""
    folder = os.path.abspath(folder)
    binary = os.path.join(folder, f"{top}.vvp")
    log_path = os.path.join(folder, f"{top}.log")
    sources = [os.path.join(ROOT, "benches", f"{top}.sv")] + [os.path.join(ROOT, name) for name in MODEL_SOURCES]
    overridden = [f"-P{top}.{name}={value}" for name, value in overrides]
    with open(log_path, "w") as log:
        compiled = subprocess.run(["iverilog", "-g2012", "-I", folder, *overridden, "-o", binary] + sources,
                                  stdout=log, stderr=subprocess.STDOUT)
    if compiled.returncode != 0:
        raise BlockFailed(f"iverilog exited with {compiled.returncode}: {log_reason(log_path)}")
    with open(log_path, "a") as log:
        ran = subprocess.run(["vvp", "-n", binary], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if ran.returncode != 0:
        raise BlockFailed(f"vvp exited with {ran.returncode}: {log_reason(log_path)}")


def run_model(folder):
    run_testbench(folder, "model_wake_tb")
    return measure.wake(measure.read_waves(os.path.join(folder, "waves.txt")))


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, dvdd = os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_DVDD"]
    runs = {name: os.path.join(folder, name) for name in ("transistor", "loop", "release", "noise", "model")}
    for path in runs.values():
        shutil.rmtree(path, ignore_errors=True)
        os.makedirs(path)

    # The transistor wake is the longest run, so the blocks run beside it
    wake = start("wake.sp", runs["transistor"], header, netlist)
    loop = finish(start("model_loop.sp", runs["loop"], header, netlist), runs["loop"], ["dc_high", "f3db_high"])
    figures = {"gain": 10 ** (loop["dc_high"] / 20), "f3db_khz": loop["f3db_high"] * 1e-3}
    figures.update(loop_figures(os.path.join(runs["loop"], "benches", "loop.txt")))
    finish(start("model_release.sp", runs["release"], header, netlist), runs["release"], [])
    release = read_table(os.path.join(runs["release"], "benches", "release.txt"),
                         ["time", "out_signal", "out_zero", "vref", "bias_ok", "pd", "amp_hold", "avdd", "iavdd"])
    figures.update(release_figures(release, figures["gain"]))
    noise = finish(start("noise.sp", runs["noise"], header, netlist), runs["noise"], ["vn_uvrms"])
    figures["noise_nv_rthz"] = noise["vn_uvrms"] * 1e3 / math.sqrt(NOISE_BAND_HZ)

    write_parameters(os.path.join(runs["model"], "groca_params.svh"), figures, vdd, dvdd,
                     os.environ.get("SIGNOFF_CORNER", "?"))
    model = run_model(runs["model"])
    finish(wake, runs["transistor"], [])
    transistor = measure.wake(measure.read_waves(os.path.join(runs["transistor"], "benches", "waves.txt")))

    figures.update({"model_wake_us": model["wake_us"], "transistor_wake_us": transistor["wake_us"],
                    "model_ready_us": model["ready_us"], "transistor_ready_us": transistor["ready_us"]})
    figures["wake_error_pct"] = abs(model["wake_us"] / transistor["wake_us"] - 1) * 100
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BlockFailed, measure.DeadCircuit, measure.BadWaves, KeyError) as error:
        print(f"model: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
