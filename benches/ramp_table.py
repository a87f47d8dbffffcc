#!/usr/bin/env python3
"""The supply ramp and dip record tables from the folder that signoff sim leaves."""

import argparse
import math
import os
import re
import sys

from records import drawn_cells

FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")
RAMP_TIMES = [("bias_settle_us", "Bias settled (us)"), ("bias_ok_us", "bias_ok rises (us)"),
              ("release_us", "Release (us)"), ("chop_us", "Chopping starts (us)"),
              ("out_settle_us", "OUT settled, from the ramp's end (us)"), ("ready_us", "READY rises (us)"),
              ("ready_margin_us", "READY after OUT settled (us)")]
DIP_TIMES = [("ready_low_us", "READY falls (us)"), ("bias_ok_low_us", "bias_ok falls (us)"),
             ("bias_ok_back_us", "bias_ok back (us)"), ("out_settle_us", "OUT settled (us)"),
             ("ready_back_us", "READY back (us)"), ("ready_margin_us", "READY after OUT settled (us)")]
LEVELS = [("out_max_v", "OUT highest (V)"), ("out_min_v", "OUT lowest (V)")]
# as benches/measure.py judges the dip
DIP_READY_LOW_US = 2.0

RAMP_TEXT = ("AVDD and DVDD rise together from 0 V to the corner's level over {length}, with PD low from the start "
             "and 1 mV at INP, and the controller acts on its own. Times are counted from the start of the ramp. The "
             "bias has settled once the core's top-source and tail units and stage 2's load are all within 5 % of "
             "their final currents, each averaged over a chopper period, and the release is amp_hold falling. OUT's "
             "settling uses the wake bench's 1 % band but is counted from the end of the ramp, so a negative value "
             "means that OUT had settled while the supplies were still rising. OUT's highest and lowest values are "
             "taken from the moment AVDD reaches 1.62 V.")
DIP_TEXT = ("The amplifier wakes with 1 mV at INP and READY rises. At 300 us AVDD alone falls from its level to 1.2 V "
            "in 1 us, stays there for 20 us and returns in 1 us, while DVDD stays at its level. Times are counted from "
            "the moment AVDD has left its level by 1 %. OUT's settling uses the wake bench's 1 % band about its value "
            "before the check step, and its highest and lowest values are taken from the dip to the check step. READY "
            f"must fall within {DIP_READY_LOW_US:g} us and rise again only once, after OUT has settled.")
SECTIONS = {
    "ramp": ("1 ms supply ramp", RAMP_TEXT.format(length="1 ms"), RAMP_TIMES),
    "ramp_slow": ("10 ms supply ramp", RAMP_TEXT.format(length="10 ms"), RAMP_TIMES),
    "dip": ("AVDD dip while running", DIP_TEXT, DIP_TIMES),
}


class RampError(Exception):
    """The record's folder or a file in it cannot be read, so no table is written."""


def last_line(path):
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    return lines[-1] if lines else f"{os.path.basename(path)} is empty"


def needed(bench):
    return [name for name, _ in SECTIONS[bench][2] + LEVELS] + ["ready_rises"]


def corner_result(folder, bench, corner):
    """The corner's figures, or None and the reason that the run gave none."""
    run = os.path.join(folder, "spec", bench, corner)
    post = os.path.join(run, "post.log")
    if not os.path.isfile(post):
        log = os.path.join(run, "run.log")
        return None, f"the simulation gave no waveforms: {last_line(log)}" if os.path.isfile(log) else "no run"
    figures = {}
    with open(post) as handle:
        for line in handle:
            if match := FIGURE.match(line.strip()):
                try:
                    figures[match[1]] = float(match[2])
                except ValueError:
                    raise RampError(f"{post}: not a number: {line.strip()}") from None
    if not figures:
        return None, last_line(post)
    if absent := [name for name in needed(bench) if name not in figures or not math.isfinite(figures[name])]:
        raise RampError(f"{post}: no figure {', '.join(absent)}")
    return figures, ""


def netlist_text(folder):
    """Which netlists the run used, from the names that signoff gives its copies of the cells."""
    if not os.path.isdir(os.path.join(folder, "netlists")):
        return "the netlists that signoff chose"
    drawn = drawn_cells(folder)
    if not drawn:
        return "the schematic netlists"
    return f"the schematic netlists except {', '.join(drawn)}, drawn and extracted"


def verdict(bench, figures):
    faults = []
    if bench == "dip" and figures["ready_low_us"] > DIP_READY_LOW_US:
        faults.append(f"READY fell {figures['ready_low_us']:.1f} us after the dip")
    if figures["ready_margin_us"] < 0:
        faults.append(f"READY rose {-figures['ready_margin_us']:.1f} us before OUT settled")
    if figures["ready_rises"] != 1:
        faults.append(f"READY rose {figures['ready_rises']:.0f} times")
    return "no: " + ", ".join(faults) if faults else "yes"


def section(folder, bench, corners):
    title, text, times = SECTIONS[bench]
    header = ["Corner"] + [heading for _, heading in times + LEVELS] + ["READY as required"]
    rows = []
    for corner in corners:
        figures, reason = corner_result(folder, bench, corner)
        if figures is None:
            rows.append([corner] + [""] * (len(header) - 2) + [f"failed: {reason}"])
            continue
        cells = [f"{figures[name]:.1f}" for name, _ in times] + [f"{figures[name]:.4f}" for name, _ in LEVELS]
        rows.append([corner] + cells + [verdict(bench, figures)])
    lines = [f"## {title}", "", text, "", "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows] + [""]


def render(folder, benches, corners, command, note=""):
    lines = [
        f"*Generated by `{command}` with `benches/ramp_table.py`. Edit the generator, not this file.*",
        "",
        "# Supply ramps and dip",
        "",
        "Each corner of each record is one run of its deck (`benches/ramp.sp`, `benches/ramp_slow.sp`, "
        "`benches/dip.sp`) on the whole-circuit harness through `signoff sim benches/records.toml`, on "
        f"{netlist_text(folder)}. A run that failed keeps its row with the reason.",
        "",
        "Note that the controller's inputs pass d_cosim bridges whose threshold is half the final DVDD, so on a "
        "ramp the controller sees nothing before the middle of the ramp. Real logic would start at a lower DVDD, "
        "so where bias_ok is already high there the release comes earlier in silicon.",
        "",
    ] + ([note, ""] if note else [])
    for bench in benches:
        if bench not in SECTIONS:
            raise RampError(f"no such record: {bench}")
        lines += section(folder, bench, corners)
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the --out folder of signoff sim")
    parser.add_argument("output", help="the Markdown file to write")
    parser.add_argument("--benches", required=True, help="records in table order, separated by spaces")
    parser.add_argument("--corners", required=True, help="corners in table order, separated by spaces")
    parser.add_argument("--command", required=True, help="the command that made the runs, for the first line")
    parser.add_argument("--note", default="", help="a paragraph on how the runs were made, where it differs")
    arguments = parser.parse_args(argv[1:])
    try:
        if not os.path.isdir(arguments.folder):
            raise RampError(f"{arguments.folder}: no such folder")
        text = render(arguments.folder, arguments.benches.split(), arguments.corners.split(), arguments.command,
                      arguments.note)
    except RampError as error:
        print(f"ramp_table.py: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(arguments.output) or ".", exist_ok=True)
    with open(arguments.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
