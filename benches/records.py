#!/usr/bin/env python3
"""Record tables (crossings, mismatch, sensor) from the folders that signoff sim leaves."""

import argparse
import math
import os
import re
import statistics
import sys

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
BLOCKS = {
    "startup": "groca_bias",
    "noise": "groca_core",
    "stability": "loop, groca_stage2",
    "wake": "loop, groca_stage2",
    "powerdown": "leakage",
    "gain": "groca_feedback",
    "testmode": "groca_divider, groca_inmux",
}
# Beyond this the TM=00 part of the TM=01 run does not repeat the offset bench's sample
SAME_SAMPLE_UV = 0.5
# The design budget for the residual offset over both draws, |mean| + 3 sigma, against the
# specification's 100 uV
OFFSET_BUDGET_UV = 70.0
# signoff keeps no value of a row in which any sample gave none, so the samples of the start-up
# and sensor benches are read from each sample's own log


class RecordsError(Exception):
    """A run's files are missing or garbled, so no table is written."""


# Reading

def read_values(path):
    if not os.path.isfile(path):
        raise RecordsError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle if line.strip()]
    if not lines or lines[0].split(",") != VALUES_HEADER:
        raise RecordsError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = []
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(VALUES_HEADER):
            raise RecordsError(f"{path}:{line_number}: {len(fields)} fields")
        try:
            value = float(fields[2])
        except ValueError:
            raise RecordsError(f"{path}:{line_number}: not a number: {fields[2]}") from None
        if not math.isfinite(value):
            raise RecordsError(f"{path}:{line_number}: not finite: {fields[2]}")
        values.append({"row": fields[0], "where": fields[1], "value": value, "unit": fields[3], "netlist": fields[4]})
    return values


def read_table(path):
    if not os.path.isfile(path):
        raise RecordsError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(cells) < 2 or cells[0] != TABLE_HEADER or not all(set(cell) <= set("-:") for cell in cells[1]):
        raise RecordsError(f"{path}: not a table with the columns {', '.join(TABLE_HEADER)}")
    rows = []
    for line_number, row in enumerate(cells[2:], start=3):
        if len(row) != len(TABLE_HEADER):
            raise RecordsError(f"{path}:{line_number}: {len(row)} cells")
        rows.append(dict(zip(TABLE_HEADER, row)))
    return rows


def read_log(path):
    """The rows that signoff sim judged, in its order, with what it said of each, and its last line."""
    if not os.path.isfile(path):
        raise RecordsError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle if line.strip()]
    judged = []
    for line in lines:
        if match := re.match(r"row (\S+), ([^:]*)(?::\s*(.*))?$", line):
            judged.append((match[1], match[3] or ""))
    return judged, lines[-1] if lines else "the log is empty"


def parse_limit(text):
    low, high = -math.inf, math.inf
    for part in text.split(","):
        if match := re.fullmatch(r"\s*at least (\S+)\s*", part):
            low = float(match[1])
        elif match := re.fullmatch(r"\s*at most (\S+)\s*", part):
            high = float(match[1])
        else:
            raise RecordsError(f"cannot read the limit '{text}'")
    return low, high


def short_reason(text):
    """A crash reason without the count and place, which the table gives, or the path of its log."""
    text = re.sub(r"^\d+ of \d+ runs? gave no value: at [^,]+, ", "", text)
    return re.sub(r";? ?see \S+\.log", "", text).strip(" ;,")


def drawn_cells(folder):
    """The cells that a run took from their layout, by the names that signoff gives its copies."""
    path = os.path.join(folder, "netlists")
    if not os.path.isdir(path):
        return []
    return sorted(name.removesuffix(".spice") for name in os.listdir(path) if name.endswith(".spice")
                  and not name.endswith(".schematic.spice") and not name.startswith("sky130_"))


class Run:
    """One signoff sim invocation: its out folder and the log of its output beside it."""

    def __init__(self, folder):
        self.folder = folder
        judged, last = read_log(folder + ".log")
        table = os.path.join(folder, "spec", "table.md")
        self.rows = {}
        self.values = {}
        self.error = None
        if not os.path.isfile(table):
            self.error = short_reason(last)
            return
        entries = read_table(table)
        if len(entries) != len(judged):
            raise RecordsError(f"{table}: {len(entries)} rows, the log judges {len(judged)}")
        for entry, (name, detail) in zip(entries, judged):
            status = entry["Status"]
            verdict = "met" if status.startswith("met") else "missed" if status.startswith("missed") else "failed"
            self.rows[name] = {"limit": entry["Limit"], "unit": entry["Unit"], "status": status,
                               "verdict": verdict, "stretch": "stretch" in status,
                               "reason": short_reason(detail) if verdict == "failed" else ""}
        drawn = drawn_cells(folder)
        for value in read_values(os.path.join(folder, "spec", "values.csv")):
            if value["row"] not in self.rows:
                raise RecordsError(f"{folder}: values.csv has row {value['row']}, which table.md lacks")
            # values.csv calls a run "schematic" even where a cell was extracted from its layout
            if drawn:
                value["netlist"] = f"schematic netlists except {', '.join(drawn)}, which is drawn and extracted"
            self.values.setdefault(value["row"], []).append(value)

    def corner_text(self, bench, corner):
        path = os.path.join(self.folder, "spec", bench, corner, "run.sp")
        if not os.path.isfile(path):
            return ""
        with open(path) as handle:
            return handle.readline().removeprefix("* run at").strip()


# Statistics

def worst(values, low, high):
    """The value with the least room to its limits; the first such value on a tie."""
    return min(values, key=lambda value: min(value - low, high - value))


def spread(values):
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values) if len(values) > 1 else math.nan
    return mean, sigma


def number(value):
    return "n/a" if math.isnan(value) else f"{value:.5g}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def generated(command):
    return f"*Generated by `{command}` with `benches/records.py`. Edit the generator, not this file.*"


def netlist_sentence(netlists, mixed):
    if not netlists:
        return "No run gave a figure, so no netlist is named."
    if len(netlists) == 1:
        label = next(iter(netlists))
        label = label if label.startswith("schematic netlists") else f"{label} netlists"
        return f"Every figure comes from the {label}, as each run's `netlists` folder shows."
    return f"{mixed} ({'; '.join(sorted(netlists))}), as its run's `netlists` folder shows."


# Crossings

def crossings(runs, benches, corners, command):
    done = {(bench, corner): Run(os.path.join(runs, f"{bench}.{corner}")) for bench in benches for corner in corners}
    descriptions = {}
    for (bench, corner), run in done.items():
        descriptions[corner] = descriptions.get(corner) or run.corner_text(bench, corner)

    lines = []
    netlists = set()
    counts = {"met": 0, "missed": 0, "failed": 0}
    reasons = []

    def failed(reason):
        if reason not in reasons:
            reasons.append(reason)
        counts["failed"] += 1
        return f"failed ({reasons.index(reason) + 1})"

    for bench in benches:
        names = []
        for corner in corners:
            names += [name for name in done[bench, corner].rows if name not in names]
        for name in names or ["(none)"]:
            limit, unit, cells = "", "", []
            for corner in corners:
                run = done[bench, corner]
                row = run.rows.get(name)
                if run.error:
                    cells.append(failed(run.error))
                    continue
                if row is None:
                    cells.append(failed(f"the {bench} run at {corner} judged no row {name}"))
                    continue
                limit, unit = row["limit"], row["unit"]
                values = run.values.get(name, [])
                if row["verdict"] == "failed" or not values:
                    cells.append(failed(row["reason"] or row["status"]))
                    continue
                netlists.add(values[0]["netlist"])
                stretch = " (stretch)" if row["stretch"] else ""
                cells.append((f"{number(values[0]['value'])} {row['verdict']}{stretch}", values[0]["netlist"]))
                counts[row["verdict"]] += 1
            lines.append([BLOCKS.get(bench, ""), bench, name, f"{limit} {unit}".strip()] + cells)

    # Name the netlist in every cell only where the runs used more than one kind
    for line in lines:
        line[4:] = [cell if isinstance(cell, str) else cell[0] if len(netlists) == 1 else f"{cell[0]}, {cell[1]}"
                    for cell in line[4:]]

    corner_rows = [[corner, descriptions[corner] or "unknown"] for corner in corners]
    return "\n".join([
        generated(command),
        "",
        "# Crossings",
        "",
        "The sign-off corners pair slow with cold, low supply and passives high, and fast with hot, high "
        "supply and passives low. Here each block's shortest bench is run once at the other crossings "
        "that the specification's ranges allow. These corners are records and not sign-off corners, so "
        "they are kept in `benches/records.toml`, which CI never runs.",
        "",
        table(["Crossing", "Process, supply, temperature, passives"], corner_rows),
        "",
        f"Each figure is one run of `signoff sim benches/records.toml BENCH --corner CROSSING --samples 0`, "
        f"made by `{command}`. Met and missed are the run's own verdict against the specification's "
        f"limit. {netlist_sentence(netlists, 'Each figure is marked with the netlist that it comes from')}",
        "",
        table(["Block", "Bench", "Row", "Limit"] + corners, lines),
        "",
        f"Of {sum(counts.values())} figures, {counts['met']} were met, {counts['missed']} missed and "
        f"{counts['failed']} gave no figure."
        + (" The runs that failed gave these reasons." if reasons else ""),
        "",
    ] + [f"{index}. {reason}" for index, reason in enumerate(reasons, 1)] + ([""] if reasons else []))


# Mismatch

# signoff sim --seed N numbers the samples of that draw from N * 10000 + 1
SEED_STRIDE = 10000


def samples_of(run, name, seed=None):
    """Sample number within its draw (1 on) and value of each mismatch sample of a row, with the corner."""
    found = {}
    for value in run.values.get(name, []):
        if match := re.fullmatch(r"(\S+) sample (\d+)", value["where"]):
            found[int(match[2]) - (seed or 0) * SEED_STRIDE] = (match[1], value)
    return found


def post_figure(path, name):
    if not os.path.isfile(path):
        return math.nan
    with open(path) as handle:
        for line in handle:
            if match := re.fullmatch(rf"{name} = (\S+)\s*", line):
                return float(match[1])
    return math.nan


def read_lines(path):
    if not os.path.isfile(path):
        return None
    with open(path) as handle:
        return handle.read().splitlines()


def seed_of(lines):
    for line in lines or []:
        if match := re.search(r"\bseed=(\d+)", line):
            return int(match[1])
    return None


def same_sample(folder, corner, sample, offset_uv):
    """Whether sample k of the offset and offset_tm01 benches drew the same mismatch.

    The two run decks must differ only in the TM0 source and the stop time, so the seed and
    every device are the same, and their cells only in their title line. The TM=00 part of the
    TM=01 deck repeats the offset bench, so it must also read the offset bench's figure."""
    place = f"{corner}_sample_{sample}"
    offset_run = os.path.join(folder, "spec", "offset", place)
    tm01_run = os.path.join(folder, "spec", "offset_tm01", place)
    decks = read_lines(os.path.join(offset_run, "run.sp")), read_lines(os.path.join(tm01_run, "run.sp"))
    cells = read_lines(os.path.join(offset_run, "cells.spice")), read_lines(os.path.join(tm01_run, "cells.spice"))
    seed = seed_of(decks[0])
    normal = post_figure(os.path.join(tm01_run, "post.log"), "vos_normal_uv")
    gap = normal - offset_uv
    same = (None not in decks and None not in cells and seed is not None
            and len(decks[0]) == len(decks[1])
            and all(one == other or one.startswith(("vtm0 ", ".tran ")) for one, other in zip(*decks))
            and cells[0][1:] == cells[1][1:] and abs(gap) <= SAME_SAMPLE_UV)
    return same, seed, gap


RECORDS_CONFIG = "benches/records.toml"
SCOPE = ("The gain network and divider are judged at tt, and the residual offset, ripple and start-up time at tt, "
         "ss_cold and ff_hot. ")


def mismatch(runs, samples, command, order=(), note="", config=RECORDS_CONFIG):
    names = sorted(name.removesuffix(".log") for name in os.listdir(runs) if name.endswith(".log"))
    if not names:
        raise RecordsError(f"{runs}: no run logs")
    names.sort(key=lambda name: list(order).index(name) if name in order else len(order))
    done = [Run(os.path.join(runs, name)) for name in names]

    summary, per_corner, failures, netlists = [], {}, [], set()
    draws = {}
    tm01 = None
    for run in done:
        if run.error:
            failures.append(f"The run `{os.path.basename(run.folder)}` failed: {run.error}")
            continue
        seed = draw_of(run.folder)
        for name, row in run.rows.items():
            found = samples_of(run, name, seed)
            if not found:
                if row["verdict"] == "failed":
                    failures.append(f"Row {name} in the run `{os.path.basename(run.folder)}` gave no value: "
                                    f"{row['reason'] or row['status']}")
                continue
            corners = sorted({corner for corner, _ in found.values()})
            values = [found[k][1]["value"] for k in sorted(found)]
            netlists.update(found[k][1]["netlist"] for k in found)
            missing = [k for k in range(1, samples + 1) if k not in found]
            if missing:
                failures.append(f"Row {name} at {', '.join(corners)} gave no value for sample "
                                f"{', '.join(map(str, missing))}: {row['reason'] or row['status']}")
            low, high = parse_limit(row["limit"])
            mean, sigma = spread(values)
            label = name if seed is None else f"{name}, seed {seed}"
            summary.append([label, ", ".join(corners), f"{row['limit']} {row['unit']}", f"{len(values)} of {samples}",
                            number(worst(values, low, high)), number(mean), number(sigma), row["status"]])
            if row["stretch"] or is_startup(run):
                continue
            for corner in corners:
                columns = per_corner.setdefault(corner, {})
                columns[f"{label} ({row['unit']})"] = {k: value["value"] for k, (at, value) in found.items() if at == corner}
                if name == "offset":
                    draws.setdefault(corner, []).append((seed, [value["value"] for at, value in found.values() if at == corner]))
            if name == "offset_tm01" and "offset" in run.rows and seed is None:
                tm01 = (run, found)

    lines = [
        generated(command),
        "",
        "# Mismatch records",
        "",
        f"Each record runs the bench over the fixed-seed mismatch samples of `signoff sim {config} "
        f"BENCH --corner CORNER --samples {samples}`, made by `{command}`. "
        + (SCOPE if config == RECORDS_CONFIG else "")
        + "Met and missed are the run's own verdict, which every sample must hold. Worst is the sample closest to its "
        f"limit, and sigma is the sample standard deviation. {netlist_sentence(netlists, 'The status names the netlist of each row')}",
        "",
    ]
    if note:
        lines += [note, ""]
    lines += [
        table(["Row", "Corner", "Limit", "Samples", "Worst", "Mean", "Sigma", "Status"], summary),
        "",
    ]
    if failures:
        lines += ["## Failures", ""] + [f"- {failure}" for failure in failures] + [""]
    if any(len(found) > 1 for found in draws.values()):
        lines += both_draws(draws)
    started = [run for run in done if is_startup(run)]
    if started:
        lines += startup_section(started, samples, per_corner)
    for corner, columns in per_corner.items():
        rows = [[str(k)] + [number(column[k]) if k in column else "failed" for column in columns.values()]
                for k in range(1, samples + 1)]
        lines += [f"## Samples at {corner}", "", table(["Sample"] + list(columns), rows), ""]
    if tm01:
        lines += tm01_section(*tm01, samples)
    return "\n".join(lines)


def draw_of(folder):
    """The seed of a second draw from the run's name (offset.tt.seed2), or None for the fixed draw."""
    match = re.search(r"\.seed(\d+)$", os.path.basename(folder))
    return int(match[1]) if match else None


def both_draws(draws):
    rows = []
    for corner, found in draws.items():
        if len(found) < 2:
            continue
        values = [value for _, draw in found for value in draw]
        mean, sigma = spread(values)
        reach = abs(mean) + 3 * sigma
        names = " and ".join("fixed seeds" if seed is None else f"seed {seed}" for seed, _ in found)
        verdict = "within" if reach <= OFFSET_BUDGET_UV else "over"
        rows.append([corner, names, str(len(values)), number(min(values)), number(max(values)), number(mean),
                     number(sigma), number(reach), f"{verdict} {OFFSET_BUDGET_UV:g} uV"])
    return ["## Offset over both draws", "",
            "The offset bench run over a second draw of samples (`make mismatch SEED=N`, which passes `--seed N` "
            "to signoff sim) is pooled here with the fixed-seed draw at the same corner. The design budget is "
            f"|mean| + 3 sigma at most {OFFSET_BUDGET_UV:g} uV against the specification's 100 uV, so that the row "
            "does not hold only by the draw.", "",
            table(["Corner", "Draws", "Samples", "Least (uV)", "Greatest (uV)", "Mean (uV)", "Sigma (uV)",
                   "abs(mean) + 3 sigma (uV)", "Budget"], rows), ""]


# Start-up

def is_startup(run):
    """A run of the start-up bench, whose samples come from their logs and not from its rows."""
    return os.path.basename(run.folder).startswith("startup.") or os.path.isdir(os.path.join(run.folder, "spec", "startup"))


def sample_folders(folder, bench, seed=None):
    """Each sample's run folder by its number within its draw, with its corner, by the names that signoff gives them."""
    root = os.path.join(folder, "spec", bench)
    found = {}
    for name in sorted(os.listdir(root)) if os.path.isdir(root) else []:
        if match := re.fullmatch(r"(\S+)_sample_(\d+)", name):
            found[int(match[2]) - (seed or 0) * SEED_STRIDE] = (match[1], os.path.join(root, name))
    return found


def last_line(lines, empty):
    return next((line.strip() for line in reversed(lines or []) if line.strip()), empty)


# what the start-up deck's checks line says where a check fails
STARTUP_CHECKS = [("alive", "a unit current outside 0.6 to 1.6 uA"),
                  ("bias_ok low before PD", "bias_ok high before PD fell"),
                  ("high at end", "bias_ok not high at the end"),
                  ("after settling", "bias_ok high before the currents had settled")]
# the deck reads a bias_ok that never rose as rising at 1 s
NEVER_ROSE_US = 1e5


def startup_sample(folder):
    """The sample's start-up time from its deck's log, or None and why the deck printed none."""
    lines = read_lines(os.path.join(folder, "run.log"))
    if lines is None:
        return None, "no run log"
    for line in lines:
        if match := re.fullmatch(r"start_us = (\S+)\s*", line):
            try:
                return float(match[1]), ""
            except ValueError:
                raise RecordsError(f"{folder}/run.log: not a number: {line}") from None
    checks = next((line for line in lines if line.startswith("checks:")), None)
    if checks is None:
        return None, f"the simulation failed: {last_line(lines, 'the run log is empty')}"
    never = []
    for case, prefix in (("after PD fell", "settled after PD:"), ("on the supply ramp", "settled after ramp start:")):
        line = next((line for line in lines if line.startswith(prefix)), "")
        if (match := re.search(r"bias_ok (\S+) us", line)) and float(match[1]) > NEVER_ROSE_US:
            never.append(case)
    faults = [text for label, text in STARTUP_CHECKS if re.search(rf"\b{label} 0\b", checks)
              and not (never and label == "high at end")]
    if never:
        faults.insert(0, f"bias_ok never rose {' or '.join(never)}")
    return None, ", ".join(faults) or "no start_us in the log"


def startup_section(runs, samples, per_corner):
    """Start-up time over each draw at each corner, and every sample that printed none."""
    draws, silent = {}, []
    for run in runs:
        seed = draw_of(run.folder)
        folders = sample_folders(run.folder, "startup", seed)
        corners = sorted({corner for corner, _ in folders.values()})
        if not corners:
            corners = [os.path.basename(run.folder).removeprefix("startup.").removesuffix(f".seed{seed}")]
        label = "fixed seeds" if seed is None else f"seed {seed}"
        for corner in corners:
            times = {}
            for k in range(1, samples + 1):
                at, folder = folders.get(k, (corner, None))
                if at != corner:
                    continue
                value, reason = startup_sample(folder) if folder else (None, run.error or "no run")
                if value is None:
                    silent.append(f"{corner}, {label}, sample {k}: {reason}")
                else:
                    times[k] = value
            draws.setdefault(corner, []).append((label, times))
            heading = "start-up (us)" if seed is None else f"start-up, seed {seed} (us)"
            per_corner.setdefault(corner, {})[heading] = times

    rows = []
    for corner, found in draws.items():
        groups = [(label, list(times.values()), samples) for label, times in found]
        if len(groups) > 1:
            groups.append(("both draws", [value for _, values, _ in groups for value in values], samples * len(groups)))
        for label, values, count in groups:
            rows.append([corner, label, f"{len(values)} of {count}", number(min(values, default=math.nan)),
                         number(max(values, default=math.nan))])
    lines = ["## Start-up", "",
             "The start-up bench is run over the fixed-seed samples at each corner, and over the second draw where "
             "there is one. A sample woke where the bench printed start_us, which it does only once bias_ok has "
             "risen both after PD falls and on the 10 us supply ramp, after the currents have settled, and stays "
             "high. The time is the later of the two cases.", "",
             table(["Corner", "Draw", "Woke", "Least (us)", "Greatest (us)"], rows), ""]
    if silent:
        lines += ["These samples never woke:", ""] + [f"- {part}" for part in silent] + [""]
    else:
        lines += ["Every sample woke.", ""]
    return lines


def tm01_section(run, tested, samples):
    normal = samples_of(run, "offset")
    rows, differences, checked, unchecked, gaps = [], [], [], [], []
    for k in range(1, samples + 1):
        if k not in normal or k not in tested:
            rows.append([str(k), number(normal[k][1]["value"]) if k in normal else "failed",
                         number(tested[k][1]["value"]) if k in tested else "failed", "", ""])
            continue
        corner = normal[k][0]
        offset_uv, tm01_uv = normal[k][1]["value"], tested[k][1]["value"]
        same, seed, gap = same_sample(run.folder, corner, k, offset_uv)
        (checked if same else unchecked).append(k)
        if math.isfinite(gap):
            gaps.append(abs(gap))
        differences.append(tm01_uv - offset_uv)
        rows.append([str(k), number(offset_uv), number(tm01_uv), number(tm01_uv - offset_uv),
                     f"{'same' if same else 'not shown'}, seed {seed}, {number(gap)}"])
    lines = ["## TM=01 beside the normal-mode offset", "",
             "The `offset_tm01` deck repeats the offset bench in TM=00 and then switches to TM=01, where the "
             "offset is read as the tester reads it once READY has risen again. The last column checks that "
             "sample k of both benches drew the same mismatch. Both runs must have the same seed and the "
             "same `cells.spice` below its title, and their decks may differ only in the TM0 source and the "
             "stop time. The deck's own TM=00 offset (`vos_normal_uv` in its `post.log`) must also lie within "
             f"{SAME_SAMPLE_UV} uV of the offset bench's figure.", ""]
    if differences:
        mean, sigma = spread(differences)
        largest = max(differences, key=abs)
        lines += [f"TM=01 minus TM=00 over {len(differences)} samples has a worst of {number(largest)} uV, a mean "
                  f"of {number(mean)} uV and a sigma of {number(sigma)} uV.",
                  f"The same mismatch was shown at {len(checked)} of {len(differences)} samples"
                  + (f", and not at sample {', '.join(map(str, unchecked))}." if unchecked else ".")
                  + (f" The TM=00 readings agreed within {number(max(gaps))} uV." if gaps else ""), ""]
    lines += [table(["Sample", "offset (uV)", "offset_tm01 (uV)", "TM=01 minus TM=00 (uV)", "same sample, seed, TM=00 gap (uV)"], rows), ""]
    return lines


# Headroom sensor

SENSOR_FIGURES = ["trip_v", "release_v", "knee_v", "trip_margin_mv"]
SENSOR_ROWS = {"sensor_release": "release_v", "sensor_trip_margin": "trip_margin_mv"}
# the specification's lowest AVDD, which the release must clear by the spread of the parts
SUPPLY_LOW_V = 1.62
RELEASE_SIGMAS = 4


def post_figures(folder):
    """The figures that a sample's post printed, or None and the reason that it printed none."""
    post = os.path.join(folder, "post.log")
    lines = read_lines(post)
    if lines is None:
        run_log = read_lines(os.path.join(folder, "run.log"))
        if run_log is None:
            return None, "no run"
        return None, f"the simulation gave no waves: {last_line(run_log, 'the run log is empty')}"
    figures = {}
    for line in lines:
        if match := re.fullmatch(r"([a-z_]+) = (\S+)\s*", line):
            try:
                value = float(match[2])
            except ValueError:
                raise RecordsError(f"{post}: not a number: {line}") from None
            if not math.isfinite(value):
                raise RecordsError(f"{post}: not finite: {line}")
            figures[match[1]] = value
    if not figures:
        return None, last_line(lines, "post.log is empty")
    if absent := [name for name in SENSOR_FIGURES if name not in figures]:
        raise RecordsError(f"{post}: no figure {', '.join(absent)}")
    return figures, ""


def sensor_samples(run, corner, samples):
    """Each sample's figures at a corner, or the reason it has none, checked against values.csv where it has them."""
    judged = {(name, value["where"]): value["value"] for name in SENSOR_ROWS for value in run.values.get(name, [])}
    found = {}
    for k in range(1, samples + 1):
        place = os.path.join(run.folder, "spec", "sensor", f"{corner}_sample_{k}")
        if not os.path.isdir(place):
            found[k] = None, run.error or "no run"
            continue
        figures, reason = post_figures(place)
        found[k] = figures, reason
        for name, figure in SENSOR_ROWS.items():
            value = judged.get((name, f"{corner} sample {k}"))
            if figures and value is not None and not math.isclose(value, figures[figure], rel_tol=1e-5, abs_tol=1e-6):
                raise RecordsError(f"{place}: post.log gives {figure} = {figures[figure]:g}, values.csv {value:g}")
    return found


def volts(value):
    return "n/a" if math.isnan(value) else f"{value:.4f}"


def millivolts(value):
    return "n/a" if math.isnan(value) else f"{value:.1f}"


def sensor(folder, corners, samples, command):
    run = Run(folder)
    results = {corner: sensor_samples(run, corner, samples) for corner in corners}
    drawn = drawn_cells(folder)
    netlists = "the netlists that signoff chose"
    if os.path.isdir(os.path.join(folder, "netlists")):
        netlists = "the schematic netlists" + (f" except {', '.join(drawn)}, which is drawn and extracted" if drawn else "")

    levels, conditions = [], []
    for corner in corners:
        measured = [figures for figures, _ in results[corner].values() if figures]
        failed = samples - len(measured)
        trips, releases, knees = ([figures[name] for figures in measured] for name in ("trip_v", "release_v", "knee_v"))
        trip_mean, trip_sigma = spread(trips) if trips else (math.nan, math.nan)
        release_mean, release_sigma = spread(releases) if releases else (math.nan, math.nan)
        levels.append([corner, f"{len(measured)} of {samples}",
                       volts(min(trips, default=math.nan)), volts(max(trips, default=math.nan)), volts(trip_mean),
                       millivolts(trip_sigma * 1e3), volts(min(releases, default=math.nan)),
                       volts(max(releases, default=math.nan)), volts(release_mean), millivolts(release_sigma * 1e3),
                       volts(min(knees, default=math.nan)), volts(max(knees, default=math.nan))])
        reach = release_mean + RELEASE_SIGMAS * release_sigma
        room = (min(trips, default=math.nan) - max(knees, default=math.nan)) * 1e3

        def verdict(holds):
            if failed:
                return f"no, {failed} of {samples} samples gave no figure"
            return "yes" if holds else "no"

        conditions.append([corner, volts(reach), verdict(reach < SUPPLY_LOW_V), millivolts(room), verdict(room > 0)])

    rows = []
    for name in SENSOR_ROWS:
        row = run.rows.get(name)
        if row is None:
            rows.append([name, "", "failed: " + (run.error or f"the run judged no row {name}")])
        else:
            status = row["status"] + (f": {row['reason']}" if row["reason"] else "")
            rows.append([name, f"{row['limit']} {row['unit']}", status])

    lines = [
        generated(command),
        "",
        "# Headroom sensor over mismatch",
        "",
        "The sensor's ok is read on a slow sweep of AVDD with PD low (`benches/sensor_sweep.sp`). AVDD is held at "
        "1.98 V for 60 us, falls to 1.2 V over 0.8 ms, rises back over 0.8 ms and is held again, at every corner. The "
        "trip is the AVDD at which ok falls and the release the AVDD at which it rises again. The knee is the AVDD at "
        "which the current of a core cascode first falls 5 % below its value at the corner's own supply (1.8, 1.62 "
        "and 1.98 V at tt, ss_cold and ff_hot), so a trip above the knee stops the timer while the core is still in "
        "its operating region. The current is read through a 4 us running median, which drops the kick that "
        "stage 2's hold gives the core's meter when bias_ok falls. A sample whose sensor never showed ok, gave "
        "more than one edge each way, or whose bias_ok did not follow gives no figure.",
        "",
        f"Each corner runs the fixed-seed samples of `signoff sim benches/records.toml sensor --corner CORNER "
        f"--samples {samples}`, made by `{command}` on {netlists}. Sigma is the sample standard deviation.",
        "",
        "## Levels",
        "",
        table(["Corner", "Samples", "Trip least (V)", "Trip greatest (V)", "Trip mean (V)", "Trip sigma (mV)",
               "Release least (V)", "Release greatest (V)", "Release mean (V)", "Release sigma (mV)",
               "Knee least (V)", "Knee greatest (V)"], levels),
        "",
        "## Conditions",
        "",
        f"The release must lie below {SUPPLY_LOW_V} V with {RELEASE_SIGMAS} sigma to spare, and the least trip above "
        "the greatest knee. A corner at which any sample gave no figure does not hold either condition.",
        "",
        table(["Corner", f"Mean release + {RELEASE_SIGMAS} sigma (V)", f"Below {SUPPLY_LOW_V} V",
               "Least trip - greatest knee (mV)", "Trip above knee"], conditions),
        "",
        "The run's own verdicts on its rows, which every sample must hold:",
        "",
        table(["Row", "Limit", "Status"], rows),
        "",
    ]
    for corner in corners:
        sample_rows = []
        for k, (figures, reason) in results[corner].items():
            if figures:
                sample_rows.append([str(k), volts(figures["trip_v"]), volts(figures["release_v"]),
                                    volts(figures["knee_v"]), millivolts(figures["trip_margin_mv"]), ""])
            else:
                sample_rows.append([str(k), "", "", "", "", f"failed: {reason}"])
        header = ["Sample", "Trip (V)", "Release (V)", "Knee (V)", "Trip above knee (mV)", "Failure"]
        lines += [f"## Samples at {corner}", "", table(header, sample_rows), ""]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["crossings", "mismatch", "sensor"])
    parser.add_argument("runs", help="folder of the signoff sim out folders and their logs")
    parser.add_argument("output")
    parser.add_argument("--command", required=True, help="the command that made the runs, for the first line")
    parser.add_argument("--benches", default="", help="crossings: benches, in the table's order")
    parser.add_argument("--corners", default="", help="crossings, sensor: corners, in the table's order")
    parser.add_argument("--samples", type=int, default=30, help="mismatch, sensor: samples in each run")
    parser.add_argument("--order", dest="runs_order", default="", help="mismatch: the runs' folder names in the table's order")
    parser.add_argument("--note", default="", help="mismatch: a paragraph on how the runs were made, where it differs")
    parser.add_argument("--config", default=RECORDS_CONFIG, help="mismatch: the configuration that the runs came from")
    arguments = parser.parse_args(argv[1:])
    try:
        if arguments.record == "crossings":
            benches, corners = arguments.benches.split(), arguments.corners.split()
            if not benches or not corners:
                raise RecordsError("crossings needs --benches and --corners")
            text = crossings(arguments.runs, benches, corners, arguments.command)
        elif arguments.record == "sensor":
            if not arguments.corners.split():
                raise RecordsError("sensor needs --corners")
            text = sensor(arguments.runs, arguments.corners.split(), arguments.samples, arguments.command)
        else:
            text = mismatch(arguments.runs, arguments.samples, arguments.command, arguments.runs_order.split(),
                            arguments.note, arguments.config)
    except RecordsError as error:
        print(f"records.py: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(arguments.output) or ".", exist_ok=True)
    with open(arguments.output, "w") as handle:
        handle.write(text)
    print(f"records.py: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
