#!/usr/bin/env python3
"""Headroom of every MOSFET in groca_bias at the start-up bench's settled point. Without arguments
it is the bench that signoff runs at a corner, and with a run folder and a file it writes the record."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys

import model

CELL = "groca_bias"
# The PD-falling case of startup.sp and the bias inside it
CASE, BIAS = "xpd", "xbias"
DROPPED = ("xramp",)
GROUND = ("0", "gnd")
KIT_FET = re.compile(r"sky130_fd_pr__([np])fet\w*$", re.IGNORECASE)
QUANTITIES = ("vgs", "vds", "vth", "vdsat")
DEVICE_FIELDS = ("device", "kind", "size", "drain", "gate", "source", "bulk") + QUANTITIES
NODE_FIELDS = ("net", "port", "volts")
JUDGED = ("triode", "near triode", "saturated")
NEAR_TRIODE = 0.050
# Switches and logic: off this far under Vth, on with less than this across
OFF_OVERDRIVE, ON_VDS = 0.100, 0.005
# Largest difference between ngspice's Vgs or Vds and the node voltages' own
AGREE = 0.002
# Data kept from the transient, before its end, and the nets that one wrdata file takes
KEPT = 0.5e-6
NETS_A_FILE = 20
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class HeadroomError(Exception):
    """A netlist, run or record that cannot give the table."""


# Netlist

def tokens(line):
    """Words of a netlist line, keeping quoted and braced expressions whole."""
    return re.findall(r"(?:'[^']*'|\"[^\"]*\"|\{[^}]*\}|[^\s'\"{])+", line)


def statements(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [tokens(line) for line in joined if line.strip() and not line.lstrip().startswith("*")]


def subckts(text):
    """Each subcircuit's ports and element lines by lower-case name; the top level under None."""
    found = {None: ([], [])}
    current = found[None]
    for words in statements(text):
        key = words[0].lower()
        if key == ".subckt":
            current = found[words[1].lower()] = ([word for word in words[2:] if "=" not in word], [])
        elif key == ".ends":
            current = found[None]
        elif key == ".control":
            break
        elif not key.startswith("."):
            current[1].append(words)
    return found


def instance(words):
    """Name, nets, subcircuit and parameters of an X line."""
    pins = [word for word in words[1:] if "=" not in word]
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if not pins:
        raise HeadroomError(f"{words[0]}: no subcircuit named")
    return words[0], pins[:-1], pins[-1], {name.lower(): value.strip("'\"{}") for name, value in params.items()}


def devices(text, cell=CELL):
    """The kit MOSFETs of cell, with its nested subcircuits, each net named as in cell."""
    cells = subckts(text)
    if cell.lower() not in cells:
        raise HeadroomError(f"no subcircuit {cell} in the netlist")
    found = []

    def walk(name, path, nets):
        for words in cells[name][1]:
            if words[0][0] not in "xX":
                continue
            label, pins, subckt, params = instance(words)
            mapped = [nets.get(pin.lower(), f"{path}{pin}") for pin in pins]
            if match := KIT_FET.match(subckt):
                if len(pins) != 4:
                    raise HeadroomError(f"{path}{label}: a MOSFET with {len(pins)} nets")
                size = f"W {params.get('w', '?')} L {params.get('l', '?')}"
                size += "".join(f" {key} {params[key]}" for key in ("nf", "m", "mult") if params.get(key, "1") != "1")
                found.append({"device": f"{path}{label}", "kind": f"{match[1].lower()}fet", "model": subckt.lower(),
                              "size": size, "drain": mapped[0], "gate": mapped[1], "source": mapped[2],
                              "bulk": mapped[3]})
            elif subckt.lower() in cells:
                ports = cells[subckt.lower()][0]
                if len(ports) != len(pins):
                    raise HeadroomError(f"{path}{label}: {len(pins)} nets for the {len(ports)} ports of {subckt}")
                walk(subckt.lower(), f"{path}{label}.", {port.lower(): net for port, net in zip(ports, mapped)})

    ports = cells[cell.lower()][0]
    walk(cell.lower(), "", {port.lower(): port for port in ports})
    if not found:
        raise HeadroomError(f"{cell} has no MOSFET of the kit")
    return ports, found


# Bench

def spice_number(text):
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise HeadroomError(f"not a number: {text}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def node_vector(deck_cells, ports, net):
    """The deck's vector of a net of the bias, or None for ground. A port takes the net that the
    bias's instance connects to it, which may in turn be a port of the case's subcircuit."""
    top = {words[0].lower(): instance(words) for words in deck_cells[None][1] if words[0][0] in "xX"}
    if CASE not in top:
        raise HeadroomError(f"the start-up deck has no instance {CASE}")
    _, case_pins, case_subckt, _ = top[CASE]
    case_ports, case_lines = deck_cells[case_subckt.lower()]
    inner = {words[0].lower(): instance(words) for words in case_lines if words[0][0] in "xX"}
    if BIAS not in inner or inner[BIAS][2].lower() != CELL:
        raise HeadroomError(f"{case_subckt} has no instance {BIAS} of {CELL}")
    bias_pins = inner[BIAS][1]
    if len(bias_pins) != len(ports):
        raise HeadroomError(f"{BIAS} has {len(bias_pins)} nets for the {len(ports)} ports of {CELL}")
    lower = [port.lower() for port in ports]
    if net.lower() not in lower:
        return f"v({CASE}.{BIAS}.{net.lower()})"
    outer = bias_pins[lower.index(net.lower())].lower()
    if outer in GROUND:
        return None
    case_lower = [port.lower() for port in case_ports]
    if outer in case_lower:
        outer = case_pins[case_lower.index(outer)].lower()
        return None if outer in GROUND else f"v({outer})"
    return f"v({CASE}.{outer})"


def probe(device, quantity):
    return f"@m.{CASE}.{BIAS}.{device['device'].lower()}.m{device['model']}[{quantity}]"


def control(tran, nodes, found):
    """The start-up deck's transient, keeping only its last 0.5 us, and wrdata files of a device
    or a group of nets each, so that no control line grows with the number of devices."""
    words = tran.split()
    if len(words) < 3:
        raise HeadroomError(f"cannot read the start-up deck's transient: {tran}")
    stop = spice_number(words[2])
    kept = [words[0], words[1], words[2], f"{(stop - KEPT) * 1e6:g}u"] + words[4:]
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"save v({CASE}.bias_ok) v({CASE}.amp_hold) " + " ".join(vector for vector in nodes.values() if vector)]
    lines += ["save " + " ".join(probe(device, quantity) for quantity in QUANTITIES) for device in found]
    lines += [" ".join(kept), f"wrdata state.txt v({CASE}.bias_ok) v({CASE}.amp_hold)"]
    vectors = [vector for vector in nodes.values() if vector]
    for index, start in enumerate(range(0, len(vectors), NETS_A_FILE)):
        lines.append(f"wrdata nodes_{index}.txt " + " ".join(vectors[start:start + NETS_A_FILE]))
    for index, device in enumerate(found):
        lines.append(f"wrdata device_{index}.txt " + " ".join(probe(device, quantity) for quantity in QUANTITIES))
    return lines + [".endc"]


def write_deck(folder, header, netlist, ports, found):
    deck = model.prepare("startup.sp", folder, header, netlist)
    lines = open(deck).read().splitlines()
    cells = subckts("\n".join(lines))
    nodes = {net: node_vector(cells, ports, net) for net in nets_in(found)}
    begin = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    end = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(begin) != 1 or len(end) != 1:
        raise HeadroomError("the start-up deck has no single control block")
    trans = [line.strip() for line in lines[begin[0]:end[0]] if line.strip().lower().startswith("tran ")]
    if len(trans) != 1:
        raise HeadroomError("the start-up deck has no single tran line")
    body = [line for line in lines[:begin[0]] if not (line.split() and line.split()[0].lower() in DROPPED)]
    with open(deck, "w") as handle:
        handle.write("\n".join(body + control(trans[0], nodes, found) + lines[end[0] + 1:]) + "\n")
    return deck, nodes


def last_row(path, columns):
    """The last row of a wrdata file with one scale column, without the time."""
    if not os.path.isfile(path):
        raise HeadroomError(f"{path}: no such file")
    rows = [line.split() for line in open(path) if line.strip()]
    if len(rows) < 2 or len(rows[-1]) != columns + 1:
        raise HeadroomError(f"{path}: expected {columns} columns after the time")
    try:
        return [float(value) for value in rows[-1][1:]]
    except ValueError:
        raise HeadroomError(f"{path}: not a number in its last row") from None


def bench():
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    ports, found = devices(open(netlist).read())
    deck, nodes = write_deck(folder, header, netlist, ports, found)
    here = os.path.dirname(deck)
    log_path = os.path.join(folder, "run.log")
    with open(log_path, "w") as log:
        if subprocess.call(["ngspice", "-b", os.path.basename(deck)], cwd=here, stdout=log, stderr=subprocess.STDOUT):
            raise HeadroomError(f"{log_path}: ngspice failed")
    if errors := [line.strip() for line in open(log_path) if re.match(r"\s*error", line, re.IGNORECASE)]:
        raise HeadroomError(f"{log_path}: {errors[0]}")

    volts = {net: 0.0 for net, vector in nodes.items() if vector is None}
    named = [net for net, vector in nodes.items() if vector]
    for index, start in enumerate(range(0, len(named), NETS_A_FILE)):
        group = named[start:start + NETS_A_FILE]
        volts.update(zip(group, last_row(os.path.join(here, f"nodes_{index}.txt"), len(group))))
    supply = max(volts[device["bulk"]] for device in found)
    bias_ok, hold = last_row(os.path.join(here, "state.txt"), 2)
    if not (bias_ok > supply / 2 and hold < supply / 2):
        raise HeadroomError(f"at the end bias_ok is {bias_ok:.3f} V and amp_hold {hold:.3f} V, "
                            "so the bias did not come up and release the amplifier")
    for index, device in enumerate(found):
        device.update(zip(QUANTITIES, last_row(os.path.join(here, f"device_{index}.txt"), len(QUANTITIES))))

    write_csv(os.path.join(folder, "devices.csv"), DEVICE_FIELDS, found)
    ordered = list(ports) + [net for net in nets_in(found) if net not in ports]
    write_csv(os.path.join(folder, "nodes.csv"), NODE_FIELDS,
              [{"net": net, "port": "yes" if net in ports else "no", "volts": volts[net]} for net in ordered if net in volts])
    results = assess(ports, found, volts)
    least = {}
    for port in outputs(ports, found):
        margins = [result["headroom"] for result in results if result["state"] in JUDGED
                   and port in (result["drain"], result["source"])]
        if margins:
            least[port] = min(margins)
            print(f"{figure_name(port)}_headroom_mv = {least[port] * 1e3:.4g}")
    if not least:
        raise HeadroomError(f"no judged device of {CELL} is on one of its outputs")
    print(f"least_headroom_mv = {min(least.values()) * 1e3:.4g}")
    return 0


def figure_name(net):
    return re.sub(r"\W", "_", net.lower())


def nets_in(found):
    return list(dict.fromkeys(device[end] for device in found for end in ("drain", "gate", "source", "bulk")))


def write_csv(path, fields, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)


# Headroom

def outputs(ports, found):
    """Ports with a drain or source on them that are not rails. The rails are the bulk nets."""
    rails = {device["bulk"] for device in found}
    ends = {device[end] for device in found for end in ("drain", "source")}
    return [port for port in ports if port in ends and port not in rails]


def stacked(ports, found):
    """Rail-side devices of stacked pairs: two devices of one kind with a common gate in series
    through an inner net that no other device reaches. Such a pair is one long device whose
    rail-side half is in triode by design."""
    rail_side = set()
    for net in nets_in(found):
        if net in ports:
            continue
        touching = [device for device in found if net in (device["drain"], device["gate"], device["source"])]
        lower = [device for device in touching if device["drain"] == net and device["source"] != net]
        upper = [device for device in touching if device["source"] == net and device["drain"] != net]
        if (len(touching) == 2 and len(lower) == 1 and len(upper) == 1 and lower[0]["gate"] == upper[0]["gate"]
                and lower[0]["kind"] == upper[0]["kind"]):
            rail_side.add(lower[0]["device"])
    return rail_side


def assess(ports, found, volts):
    """Each device's overdrive, headroom and state, given the nets of its conducting side.

    A device gated by one of the bias's outputs is always judged. Any other device is off with
    its Vgs more than 100 mV under Vth, and on, as a closed switch or logic device that passes no
    current, with less than 5 mV across it; neither is judged. The gate's level alone cannot tell a
    switch, since a bias net that has fallen to a rail gives its devices the whole supply as Vgs."""
    gated = set(outputs(ports, found))
    rail_side = stacked(ports, found)
    results = []
    for device in found:
        result = conducting_side(device, volts)
        if device["device"] in rail_side:
            result["state"] = "stacked"
        elif device["gate"] not in gated and result["overdrive"] < -OFF_OVERDRIVE:
            result["state"] = "off"
        elif device["gate"] not in gated and result["vds"] < ON_VDS:
            result["state"] = "on"
        elif result["headroom"] < 0:
            result["state"] = "triode"
        elif result["headroom"] < NEAR_TRIODE:
            result["state"] = "near triode"
        else:
            result["state"] = "saturated"
        results.append(result)
    return results


def conducting_side(device, volts):
    """Overdrive and headroom of one device on its conducting side, as magnitudes for a pfet.

    ngspice gives BSIM4's Vgs and Vds with the sign of the device's type, so a pfet's are
    source minus gate and source minus drain; both are checked against the node voltages. A
    device whose Vds is negative conducts from its netlist drain, and BSIM4 gives its Vth and
    Vdsat for that side, so Vgs and Vds are taken from there too."""
    sign = 1.0 if device["kind"] == "nfet" else -1.0
    for end in ("drain", "gate", "source"):
        if device[end] not in volts:
            raise HeadroomError(f"{device['device']}: no voltage for its {end} {device[end]}")
    vgs = sign * (volts[device["gate"]] - volts[device["source"]])
    vds = sign * (volts[device["drain"]] - volts[device["source"]])
    for name, expected in (("vgs", vgs), ("vds", vds)):
        if abs(device[name] - expected) > AGREE:
            raise HeadroomError(f"{device['device']}: ngspice gives {name} {device[name]:.4f} V, the nodes "
                                f"{expected:.4f} V for a {device['kind']}")
    drain, source = device["drain"], device["source"]
    if vds < 0:
        vgs, vds, drain, source = vgs - vds, -vds, source, drain
    return {"vgs": vgs, "vds": vds, "overdrive": vgs - device["vth"], "headroom": vds - device["vdsat"],
            "drain": drain, "source": source}


# Record

def read_csv(path, fields, numbers):
    if not os.path.isfile(path):
        raise HeadroomError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
        header = tuple(rows[0].keys()) if rows else ()
    if header != fields:
        raise HeadroomError(f"{path}: the columns are not {','.join(fields)}")
    for line_number, row in enumerate(rows, start=2):
        if None in row or None in row.values():
            raise HeadroomError(f"{path}:{line_number}: not {len(fields)} fields")
        for name in numbers:
            try:
                row[name] = float(row[name])
            except (TypeError, ValueError):
                raise HeadroomError(f"{path}:{line_number}: {name} is not a number: {row[name]}") from None
            if not math.isfinite(row[name]):
                raise HeadroomError(f"{path}:{line_number}: {name} is not finite: {row[name]}")
    return rows


def read_corner(run, corner):
    folder = os.path.join(run, "spec", "headroom", corner)
    found = read_csv(os.path.join(folder, "devices.csv"), DEVICE_FIELDS, QUANTITIES)
    nodes = read_csv(os.path.join(folder, "nodes.csv"), NODE_FIELDS, ["volts"])
    if not found:
        raise HeadroomError(f"{folder}/devices.csv: no device")
    ports = [row["net"] for row in nodes if row["port"] == "yes"]
    volts = {row["net"]: row["volts"] for row in nodes}
    return {"devices": found, "ports": ports, "volts": volts, "results": assess(ports, found, volts)}


def listed(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def millivolts(value):
    return f"{value * 1e3:.0f}"


def headroom_cell(result):
    if result["state"] in ("off", "on"):
        return result["state"]
    text = millivolts(result["headroom"])
    return text if result["state"] == "saturated" else f"{text} {result['state']}"


def record(run, corners, command):
    corners = list(corners)
    if not corners:
        raise HeadroomError("no corner named")
    read = {corner: read_corner(run, corner) for corner in corners}
    first = read[corners[0]]
    found = first["devices"]
    for corner in corners[1:]:
        if [[device[field] for field in DEVICE_FIELDS[:7]] for device in read[corner]["devices"]] != \
                [[device[field] for field in DEVICE_FIELDS[:7]] for device in found] or read[corner]["ports"] != first["ports"]:
            raise HeadroomError(f"the devices at {corner} differ from those at {corners[0]}")
    rails = {device["bulk"] for device in found}
    ordered = first["ports"] + [net for net in nets_in(found) if net not in first["ports"]]
    nets = [net for net in ordered if net not in rails
            and any(net in (device["drain"], device["source"]) for device in found)]

    def results(index):
        return [read[corner]["results"][index] for corner in corners]

    lines = [f"*Generated by `{command}` with `benches/headroom.py`. Edit the generator, not this file.*", "",
             "# Bias headroom", "",
             f"These tables give every MOSFET of {CELL} at the end of the start-up bench's PD-falling case, after the "
             "bias has come up and the controller stand-in has released stage 2. The run is the start-up deck's own "
             f"circuit and transient on the schematic netlists, at {listed(corners)}. Vgs - Vth and Vds - Vdsat "
             "are in mV, from the Vth and Vdsat that BSIM4 gives in ngspice. Pfets are given as magnitudes, and a "
             "device is read from the side that conducts, so a positive Vds - Vdsat means saturation for either "
             f"kind. Values under {NEAR_TRIODE * 1e3:.0f} mV are marked triode (below zero) or near triode.", "",
             "Switches, clamps and logic are told from bias devices by their state, since a bias net that has "
             "fallen to a rail gives its devices nearly the whole supply as Vgs. A device gated by one of the "
             f"block's outputs is always judged. Any other device is off when its Vgs is more than "
             f"{OFF_OVERDRIVE * 1e3:.0f} mV under Vth, and on when it conducts with under {ON_VDS * 1e3:.0f} mV "
             "across it (a closed switch or logic device that passes no current), and neither is judged. The "
             "rail-side device of a stacked pair (two devices of one kind with a common gate in series through a "
             "net that no other device reaches) is marked stacked, since it is in triode by design. Note that at "
             "a current comparator, such as a sensor's or a start-up circuit's decision node, one of the two "
             "opposing devices is in triode by design too.", "",
             "## Devices in or near triode", ""]
    flagged = [index for index in range(len(found))
               if any(result["state"] in ("triode", "near triode") for result in results(index))]
    if flagged:
        lines += ["| Device | Kind | Drain | Gate | Source | " + " | ".join(f"Vds - Vdsat {c}" for c in corners) + " |",
                  "|" + "---|" * (5 + len(corners))]
        for index in flagged:
            device = found[index]
            lines.append(f"| {device['device']} | {device['kind']} | {device['drain']} | {device['gate']} | "
                         f"{device['source']} | " + " | ".join(headroom_cell(result) for result in results(index)) + " |")
    else:
        lines.append(f"No device is in or near triode at {listed(corners)}.")

    for net in nets:
        levels = ", ".join(f"{corner} {read[corner]['volts'][net]:.3f} V" for corner in corners)
        lines += ["", f"## {net} ({levels})", "",
                  "| Device | Kind | Size | Gate | Other end | "
                  + " | ".join(f"Vgs - Vth {c} | Vds - Vdsat {c}" for c in corners) + " |",
                  "|" + "---|" * (5 + 2 * len(corners))]
        for index, device in enumerate(found):
            if net not in (device["drain"], device["source"]):
                continue
            other = device["source"] if net == device["drain"] else device["drain"]
            cells = [f"{millivolts(result['overdrive'])} | {headroom_cell(result)}" for result in results(index)]
            lines.append(f"| {device['device']} | {device['kind']} | {device['size']} | {device['gate']} | {other} | "
                         + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", nargs="?")
    parser.add_argument("out", nargs="?")
    parser.add_argument("--corners", default="tt ss_cold ff_hot")
    parser.add_argument("--command", default="make headroom")
    args = parser.parse_args(argv[1:])
    try:
        if args.run is None:
            return bench()
        if args.out is None:
            raise HeadroomError("a run folder needs an output file")
        text = record(args.run, args.corners.split(), args.command)
        os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
        with open(args.out, "w") as handle:
            handle.write(text)
    except (HeadroomError, model.BlockFailed, KeyError, OSError) as error:
        print(f"headroom: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
