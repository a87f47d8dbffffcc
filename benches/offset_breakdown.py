#!/usr/bin/env python3
"""Residual offset of one mismatch sample, split by device group.

The kit draws each device's mismatch as AGAUSS / sqrt(l w mult), in netlist order, and uses
mult nowhere else. Giving every device outside a group mult = 1e12 keeps the sample's draws in
their order and leaves only that group's mismatch, so each run below is the same sample with
one group's mismatch alone."""

import argparse
import os
import re
import statistics
import subprocess
import sys

import measure
import model

# Device groups of the core, by instance name in its schematic; the other blocks by subcircuit
CORE_GROUPS = (
    ("ch1", r"XMS1"), ("pair", r"XMIN"), ("tail", r"XMTAIL"), ("top", r"XMTOP"), ("ch2", r"XMS2"),
    ("cascode", r"XMCAS"), ("mirror", r"XMMIR|XRSHIFT"), ("ch3", r"XMS3"), ("drivers", r"XMD|XMNOR"),
)
BLOCK_GROUPS = (("inmux", "groca_inmux"), ("bias", "groca_bias"), ("stage2", "groca_stage2"))
GROUPS = tuple(name for name, _ in CORE_GROUPS) + tuple(name for name, _ in BLOCK_GROUPS) + ("other",)
OFF = "1e12"
# PD falls at 5 us; the loop has settled well before the last 12 chopper periods of 300 us
STOP = 300e-6


class BreakdownError(Exception):
    pass


def statements(text):
    """Netlist lines joined with their '+' continuations."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def group_of(subckt, instance):
    if subckt == "groca_core":
        for name, pattern in CORE_GROUPS:
            if re.match(pattern, instance, re.IGNORECASE):
                return name
        raise BreakdownError(f"core device {instance} is in no group; the breakdown needs the core's schematic")
    for name, block in BLOCK_GROUPS:
        if subckt == block:
            return name
    return "other"


def keep_only(text, active):
    """The netlist with every device's mismatch off except those of the active groups."""
    out, subckt, seen = [], None, set()
    for line in statements(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subckt = words[1]
        elif words and words[0].lower() == ".ends":
            subckt = None
        elif words and words[0][0] in "Xx" and re.search(r"\bsky130_fd_pr__\w+", line):
            group = group_of(subckt, words[0])
            seen.add(group)
            if group not in active:
                line = re.sub(r"\bmult=\S+", f"mult={OFF}", line) if re.search(r"\bmult=", line) else f"{line} mult={OFF}"
        out.append(line)
    return "\n".join(out) + "\n", seen


def run_group(name, active, header, netlist_text, folder):
    os.makedirs(folder, exist_ok=True)
    text, seen = keep_only(netlist_text, active)
    if "groca_core" not in netlist_text or not {"pair", "cascode"} <= seen:
        raise BreakdownError("the netlist has no core schematic to split")
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        handle.write(text)
    deck = model.prepare("offset.sp", folder, header, netlist)
    body = open(deck).read()
    body, count = re.subn(r"^\.tran .*$", f".tran 20n {STOP * 1e6:g}u", body, flags=re.MULTILINE)
    if count != 1:
        raise BreakdownError("the offset deck has no single .tran line")
    with open(deck, "w") as handle:
        handle.write(body)
    log = open(os.path.join(folder, "run.log"), "w")
    if subprocess.call(["ngspice", "-b", os.path.basename(deck)], cwd=os.path.dirname(deck),
                       stdout=log, stderr=subprocess.STDOUT) != 0:
        raise BreakdownError(f"{folder}: ngspice failed")
    waves = measure.read_waves(os.path.join(os.path.dirname(deck), "waves.txt"))
    if measure.steps(waves):
        raise BreakdownError(f"{folder}: the input moves before {STOP * 1e6:g} us")
    end = float(waves["time"][-1])
    settled = measure.settled(waves, "out", end) - measure.settled(waves, "vref", end)
    if abs(settled) > 0.05:
        raise measure.DeadCircuit(f"{name}: OUT settled {settled * 1e3:.1f} mV from VREF")
    return settled / measure.NOMINAL_GAIN * 1e6


def bench():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    text = open(netlist).read()
    cases = [("all", set(GROUPS)), ("none", set())] + [(name, {name}) for name in GROUPS]
    figures = {}
    for name, active in cases:
        figures[name] = run_group(name, active, header, text, os.path.join(folder, name))
        print(f"vos_{name}_uv = {figures[name]:.6g}", flush=True)
    parts = sum(figures[name] - figures["none"] for name in GROUPS) + figures["none"]
    print(f"vos_sum_uv = {parts:.6g}")
    return 0


# Record

def read_sample(path):
    found = {}
    for line in open(path):
        if match := re.match(r"vos_(\w+)_uv = (\S+)", line):
            found[match[1]] = float(match[2])
    if absent := [name for name in ("all", "none", "sum") + GROUPS if name not in found]:
        raise BreakdownError(f"{path}: no figure for {', '.join(absent)}")
    return found


def table(run, out, corner, command):
    base = os.path.join(run, "spec", "offset_breakdown")
    folders = sorted((name for name in os.listdir(base) if name.startswith(f"{corner}_sample_")),
                     key=lambda name: int(name.rsplit("_", 1)[1])) if os.path.isdir(base) else []
    if len(folders) < 2:
        raise BreakdownError(f"{base}: fewer than two samples at {corner}")
    samples = [read_sample(os.path.join(base, name, "command.log")) for name in folders]
    total = statistics.fmean([(s["all"] - s["none"]) ** 2 for s in samples])
    lines = [f"*Generated by `{command}` with `benches/offset_breakdown.py`. Edit the generator, not this file.*", "",
             "# Residual offset by device group", "",
             f"Each of {len(samples)} fixed-seed mismatch samples at {corner} is run once with every device's mismatch, "
             "once with none, and once for each group with that group's mismatch alone (the other devices keep their "
             "draws but at mult = 1e12, which only scales the mismatch term). Every run is the offset deck stopped at "
             f"{STOP * 1e6:g} us on the schematic netlists, the core included, and reads OUT about VREF over the last 12 "
             "chopper periods divided by the nominal gain. A group's share is its offset minus the offset with no "
             "mismatch. The variance share is the group's mean square share over the samples against that of the whole "
             "residue.", "",
             "| Group | RMS share (uV) | Largest share (uV) | Variance share (%) |", "|---|---|---|---|"]
    for name in GROUPS:
        shares = [s[name] - s["none"] for s in samples]
        rms = (sum(x * x for x in shares) / len(shares)) ** 0.5
        largest = max(shares, key=abs)
        lines.append(f"| {name} | {rms:.3g} | {largest:.3g} | {100 * rms * rms / total:.0f} |" if total > 0 else
                     f"| {name} | {rms:.3g} | {largest:.3g} | |")
    lines += ["", "| Sample | All (uV) | None (uV) | None plus the sum of shares (uV) | "
              + " | ".join(GROUPS) + " |", "|" + "---|" * (4 + len(GROUPS))]
    for name, s in zip(folders, samples):
        shares = " | ".join(f"{s[g] - s['none']:.3g}" for g in GROUPS)
        lines.append(f"| {name.rsplit('_', 1)[1]} | {s['all']:.3g} | {s['none']:.3g} | {s['sum']:.3g} | {shares} |")
    with open(out, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", nargs="?")
    parser.add_argument("out", nargs="?")
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--command", default="make offset-breakdown")
    args = parser.parse_args(argv[1:])
    try:
        if args.run is None:
            return bench()
        table(args.run, args.out, args.corner, args.command)
    except (BreakdownError, measure.DeadCircuit, measure.BadWaves, model.BlockFailed) as error:
        print(f"offset_breakdown: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
