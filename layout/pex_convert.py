#!/usr/bin/env python3
"""Builds a cell's extracted netlist from KLayout-PEX's LVS netlist and capacitance CSV."""

import argparse
import csv
import glob
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

SUBSTRATE = "VSUBS"
CSV_HEADER = ["Device", "Net1", "Net2", "Capacitance [fF]", "Resistance [Ω]"]
LVS_MATCH = "Congratulations! Netlists match."
LVS_MISMATCH = "Netlists don't match"

# KLayout-PEX's log: a record starts with its level, after the time or the time's blank column
KPEX_RECORD = re.compile(r"^(?:\[\d\d:\d\d:\d\d\]| {10}) (DEBUG|INFO|WARNING|ERROR|CRITICAL) +(.*?)(?: +\S+\.py:\d+)?$")
KPEX_CONTINUED = " " * 20
KPEX_INDUCTOR = re.compile(r"The device model mappings of the tech info are missing or invalid for these LVS device "
                           r"classes: - inductor \(\d+ devices?\): no mapping")
KPEX_SECTIONS = ["kpex/2.5D extracted netlist (CSV format)", "Device;Net1;Net2;Capacitance [fF];Resistance [Ω]",
                 "Extracted netlist CSV", "kpex/2.5D extracted netlist (SPICE format)"]

# element letter, terminal count and substrate terminal of each model that the kit's deck extracts
MODELS = {
    "npn13G2": ("Q", 4, 3),
    "cap_cmim": ("C", 2, None),
    "rppd": ("R", 3, 2),
    "rsil": ("R", 3, 2),
    "rhigh": ("R", 3, 2),
    "sg13_hv_nmos": ("M", 4, 3),
    "sg13_lv_nmos": ("M", 4, 3),
    "sg13_hv_pmos": ("M", 4, None),
    "sg13_lv_pmos": ("M", 4, None),
    "inductor": ("L", 3, 2),
}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class ConvertError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except FileNotFoundError:
        raise ConvertError(f"no {what} {path}")
    except (OSError, UnicodeDecodeError) as error:
        raise ConvertError(f"cannot read {what} {path}: {error}")


def spice_number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise ConvertError(f"{where}: {text!r} is not a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


def micron(value):
    return f"{value * 1e6:.6g}u"


# SPICE lines with continuations joined and comments dropped, each with its line number
def spice_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ConvertError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def subcircuit(text, cell, path):
    body = None
    ports = None
    for number, line in spice_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = [unescape(word) for word in words[2:]]
            body = []
        elif keyword == ".ends" and body is not None:
            return ports, body
        elif body is not None:
            body.append((number, words))
    raise ConvertError(f"{path} holds no complete .subckt {cell}")


def schematic_ports(path, cell):
    ports, _ = subcircuit(read_text(path, "schematic"), cell, path)
    return ports


# KLayout-PEX stops with an error at its SPICE step on every cell with an inductor, because its
# tech data maps no model to it. The capacitance CSV is written by then, so that one error, as the
# last thing in the log and after the CSV, is accepted. Any other error fails, so that a run which
# broke off midway is never taken as an extraction with less capacitance.
def check_kpex(path, status):
    log = read_text(path, "KLayout-PEX log")
    if "Traceback (most recent call last)" in log:
        raise ConvertError(f"KLayout-PEX crashed ({path})")
    lines = [line.rstrip() for line in log.splitlines()]
    records = [(index, match) for index, line in enumerate(lines) if (match := KPEX_RECORD.match(line))]
    errors = [(index, match) for index, match in records if match.group(1) in ("ERROR", "CRITICAL")]
    if status == 0:
        if errors:
            raise ConvertError(f"KLayout-PEX exited 0 but logged an error at line {errors[0][0] + 1} ({path})")
        return
    if len(errors) != 1:
        raise ConvertError(f"KLayout-PEX exited {status} with {len(errors)} errors in its log, not the one "
                           f"about the inductor's mapping ({path})")
    start, match = errors[0]
    tail = lines[start + 1:]
    while tail and not tail[-1]:
        tail.pop()
    if any(not line.startswith(KPEX_CONTINUED) for line in tail):
        raise ConvertError(f"KLayout-PEX exited {status} and its log goes on after its error ({path})")
    message = " ".join([match.group(2)] + [line.strip() for line in tail])
    if not KPEX_INDUCTOR.fullmatch(re.sub(r"\s+", " ", message)):
        raise ConvertError(f"KLayout-PEX exited {status} with another error than the inductor's mapping: "
                           f"{message[:120]} ({path})")
    found = 0
    for line in lines[:start]:
        if found < len(KPEX_SECTIONS) and KPEX_SECTIONS[found] in line:
            found += 1
    if found < len(KPEX_SECTIONS) or KPEX_SECTIONS[-1] not in next(line for line in reversed(lines[:start]) if line):
        raise ConvertError(f"KLayout-PEX exited {status} before its capacitance table ({path})")


def check_lvs(path):
    log = read_text(path, "LVS log")
    if LVS_MISMATCH in log:
        raise ConvertError(f"KLayout-PEX's LVS says the netlists don't match ({path})")
    if LVS_MATCH not in log:
        raise ConvertError(f"KLayout-PEX's LVS log has no match line ({path})")


# devices of the LVS netlist as (name, model, nets, parameters)
def lvs_devices(path, cell):
    ports, body = subcircuit(read_text(path, "LVS netlist"), cell, path)
    devices = []
    for number, words in body:
        where = f"{path} line {number}"
        name = unescape(words[0])
        split = next((index for index, word in enumerate(words) if "=" in word), len(words))
        if split < 2:
            raise ConvertError(f"{where}: no model on {name}")
        model = words[split - 1]
        nets = [unescape(word) for word in words[1:split - 1]]
        if model not in MODELS:
            raise ConvertError(f"{where}: {name}: no mapping for model {model}")
        letter, count, _ = MODELS[model]
        if name[0].upper() != letter or len(nets) != count:
            raise ConvertError(f"{where}: {name} is no {model} with {count} terminals")
        parameters = {}
        for word in words[split:]:
            key, equals, value = word.partition("=")
            if not equals or not key or not value:
                raise ConvertError(f"{where}: garbled parameter {word!r}")
            parameters[key.lower()] = spice_number(value, where)
        if parameters.get("m", 1) != 1:
            raise ConvertError(f"{where}: {name} has m = {parameters['m']:g}")
        devices.append((name, model, nets, parameters))
    return ports, devices


def read_capacitances(path):
    text = read_text(path, "capacitance CSV")
    rows = list(csv.reader(text.splitlines(), delimiter=";"))
    if not rows or rows[0] != CSV_HEADER:
        raise ConvertError(f"{path} does not begin with KLayout-PEX's header")
    capacitances = []
    for number, row in enumerate(rows[1:], 2):
        where = f"{path} line {number}"
        if len(row) != 5 or not row[0] or not row[1] or not row[2]:
            raise ConvertError(f"{where}: garbled row {';'.join(row)!r}")
        if row[4].strip():
            raise ConvertError(f"{where}: a resistance, which the 2.5D capacitance run never writes")
        try:
            value = float(row[3])
        except ValueError:
            raise ConvertError(f"{where}: capacitance {row[3]!r} is not a number")
        if not math.isfinite(value) or value < 0:
            raise ConvertError(f"{where}: capacitance {row[3]!r} is out of range")
        capacitances.append((row[1], row[2], value, where))
    return capacitances


def spiral_feed(path):
    match = re.search(r"^set spiral_feed\s+(\S+)\s*$", read_text(path, "sized design"), re.MULTILINE)
    if not match:
        raise ConvertError(f"{path} has no spiral_feed")
    try:
        return float(match.group(1))
    except ValueError:
        raise ConvertError(f"{path}: spiral_feed {match.group(1)!r} is not a number")


# the net that every substrate terminal sits on
def substrate_net(devices):
    nets = set()
    for _, model, terminals, _ in devices:
        index = MODELS[model][2]
        if index is not None:
            nets.add(terminals[index])
    if len(nets) > 1:
        raise ConvertError(f"the substrate terminals sit on several nets: {' '.join(sorted(nets))}")
    return nets.pop() if nets else None


def parameter(parameters, key, name):
    if key not in parameters:
        raise ConvertError(f"{name} has no {key}")
    return parameters[key]


def count(parameters, key, name):
    value = parameter(parameters, key, name)
    if value != int(value) or value < 1:
        raise ConvertError(f"{name}: {key} = {value:g} is no count")
    return int(value)


# parallel MOS fingers become one call with their widths added, as the schematic writes them
def merge_fingers(devices):
    merged = []
    groups = {}
    for device in devices:
        name, model, nets, parameters = device
        if MODELS[model][0] != "M":
            merged.append(device)
            continue
        drain, gate, source, bulk = nets
        length = parameter(parameters, "l", name)
        key = (model, gate, bulk, frozenset((drain, source)), round(length * 1e12))
        if key in groups:
            group = groups[key]
            group[3]["w"] += parameter(parameters, "w", name)
            group[3]["ng"] += 1
        else:
            group = [name, model, nets, {"w": parameter(parameters, "w", name), "l": length, "ng": 1}]
            groups[key] = group
            merged.append(group)
    return merged


def device_call(device, rename, feed):
    name, model, nets, parameters = device
    instance = "X" + re.sub(r"[^A-Za-z0-9_]", "", name)
    terminals = " ".join(rename[net] for net in nets)
    letter = MODELS[model][0]
    if letter == "Q":
        values = (f"Nx={count(parameters, 'nx', name)} le={micron(parameter(parameters, 'le', name))} "
                  f"we={micron(parameter(parameters, 'we', name))}")
    elif letter == "C":
        values = f"w={micron(parameter(parameters, 'w', name))} l={micron(parameter(parameters, 'l', name))}"
    elif letter == "R":
        values = f"w={micron(parameter(parameters, 'w', name))} l={micron(parameter(parameters, 'l', name))}"
        if parameters.get("b", 0):
            values += f" b={parameters['b']:g} ps={micron(parameter(parameters, 'ps', name))}"
    elif letter == "M":
        values = f"w={micron(parameters['w'])} l={micron(parameters['l'])} ng={parameters['ng']}"
    else:
        model = "inductor2"
        values = spiral_geometry(parameters, name, feed) + " caps=0"
    return f"{instance} {terminals} {model} {values}"


def spiral_geometry(parameters, name, feed):
    return (f"w={micron(parameter(parameters, 'w', name))} s={micron(parameter(parameters, 's', name))} "
            f"d={micron(parameter(parameters, 'd', name))} nr_r={count(parameters, 'nr_r', name)} feed={feed:g}u")


# The capacitances of each spiral as the model holds them at cap_cpara = 1, evaluated by ngspice from
# the model file itself, so that its expressions stay the only ones. Returns a list of
# (LA to SUB, LB to SUB, LA to LB) in farads, one for each geometry.
def spiral_capacitances(model, geometries):
    program = shutil.which("ngspice")
    if program is None:
        raise ConvertError("no ngspice on PATH, which evaluates the spiral model's capacitances")
    if not os.path.isfile(model):
        raise ConvertError(f"no spiral model {model}")
    names = [(index, element) for index in range(1, len(geometries) + 1) for element in ("ca", "cb", "cu")]
    deck = ["* the capacitances of inductor2 at cap_cpara = 1, for layout/pex_convert.py",
            ".param cap_cpara = 1",
            f".include {os.path.abspath(model)}"]
    for index, geometry in enumerate(geometries, 1):
        deck += [f"XS{index} a{index} b{index} 0 inductor2 {geometry}", f"V{index} a{index} 0 0"]
    deck += [".control", "op", "set numdgt=12"]
    deck += [f"print @c.xs{index}.{element}[capacitance]" for index, element in names]
    deck += [".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "caps.spice")
        with open(path, "w", encoding="utf-8") as handle:
            handle.write("\n".join(deck) + "\n")
        environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=folder)
        try:
            run = subprocess.run([program, "-b", path], cwd=folder, env=environment, capture_output=True,
                                 text=True, timeout=120)
        except subprocess.TimeoutExpired:
            raise ConvertError("ngspice took over 120 s on the spiral model's capacitances")
    if run.returncode != 0:
        raise ConvertError(f"ngspice exited {run.returncode} on the spiral model's capacitances: "
                           f"{(run.stderr or run.stdout).strip()[-300:]}")
    printed = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"@c\.xs(\d+)\.(ca|cb|cu)\[capacitance\] = (\S+)", line.strip())
        if match:
            try:
                value = float(match.group(3))
            except ValueError:
                raise ConvertError(f"ngspice printed {line.strip()!r}, not a capacitance")
            if not math.isfinite(value) or value < 0:
                raise ConvertError(f"ngspice printed {line.strip()!r}, out of range")
            printed[(int(match.group(1)), match.group(2))] = value
    missing = [f"xs{index}.{element}" for index, element in names if (index, element) not in printed]
    if missing:
        raise ConvertError(f"ngspice printed no capacitance of {' '.join(missing)} from {model}")
    return [tuple(printed[(index, element)] for element in ("ca", "cb", "cu"))
            for index in range(1, len(geometries) + 1)]


# The capacitors that the call with caps=0 leaves out, beside it. Their values are those at
# cap_cpara = 1, because signoff reads a capacitor's value only as a plain number, and the element
# multiplier carries the cap corner.
def spiral_capacitors(device, rename, capacitances):
    name, _, nets, _ = device
    base = "C" + re.sub(r"[^A-Za-z0-9_]", "", name)
    la, lb, substrate = (rename[net] for net in nets)
    first, second, across = capacitances
    lines = [f"{base}A {la} {substrate} {first * 1e15:.6g}f m={{cap_cpara}}",
             f"{base}B {lb} {substrate} {second * 1e15:.6g}f m={{cap_cpara}}"]
    if across > 0:
        lines.append(f"{base}U {la} {lb} {across * 1e15:.6g}f m={{cap_cpara}}")
    return lines


def run_files(run, cell):
    folders = glob.glob(os.path.join(glob.escape(run), f"*__{glob.escape(cell)}"))
    if len(folders) != 1:
        raise ConvertError(f"{run} holds {len(folders)} KLayout-PEX result folders of {cell}, not one")
    folder = folders[0]
    return (os.path.join(folder, f"{cell}_lvs.log"), os.path.join(folder, f"{cell}_extracted.cir"),
            os.path.join(folder, f"{cell}_k25d_pex_netlist.csv"))


def convert(cell, run, schematic, sized, model):
    lvs_log, lvs_netlist, capacitance_csv = run_files(run, cell)
    check_lvs(lvs_log)
    ports = schematic_ports(schematic, cell)
    extracted_ports, devices = lvs_devices(lvs_netlist, cell)
    if sorted(extracted_ports) != sorted(ports):
        raise ConvertError(f"the extracted ports {' '.join(extracted_ports)} are not the schematic's "
                           f"{' '.join(ports)}")
    capacitances = read_capacitances(capacitance_csv)

    # the substrate takes the name of the net that the taps tie it to
    nets = set(extracted_ports)
    for _, _, terminals, _ in devices:
        nets.update(terminals)
    substrate = substrate_net(devices)
    if any(SUBSTRATE in (first, second) for first, second, _, _ in capacitances):
        if substrate is None:
            raise ConvertError("no device terminal names the substrate net")
        if substrate not in ports:
            raise ConvertError(f"the substrate net {substrate} is no port, so no tap ties it")
    rename = {}
    for net in sorted(nets):
        if net in ports or re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", net):
            rename[net] = net
    for net in sorted(nets):
        if net not in rename:
            base = "n" + re.sub(r"[^A-Za-z0-9_]", "", net)
            while base in rename.values():
                base += "_"
            rename[net] = base
    if substrate is not None:
        rename[SUBSTRATE] = rename[substrate]

    # capacitances between the same two nets add up, and those within one net are dropped
    totals = {}
    pairs = {}
    for first, second, value, where in capacitances:
        for net in (first, second):
            if net not in rename:
                raise ConvertError(f"{where}: net {net} is not in the LVS netlist")
        pair = (rename[first], rename[second])
        if pair[0] != pair[1]:
            key = frozenset(pair)
            pairs.setdefault(key, pair)
            totals[key] = totals.get(key, 0.0) + value

    feed = spiral_feed(sized) if any(model == "inductor" for _, model, _, _ in devices) else 0.0
    lines = [f"* {cell} extracted by KLayout-PEX (2.5D, devices black-boxed), from {run}",
             "",
             f".subckt {cell} {' '.join(ports)}"]
    merged = merge_fingers(devices)
    spirals = [device for device in merged if device[1] == "inductor"]
    capacitances = {}
    if spirals:
        geometries = [spiral_geometry(device[3], device[0], feed) for device in spirals]
        capacitances = dict(zip((device[0] for device in spirals), spiral_capacitances(model, geometries)))
    for device in merged:
        lines.append(device_call(device, rename, feed))
        if device[0] in capacitances:
            lines += spiral_capacitors(device, rename, capacitances[device[0]])
    for index, (key, value) in enumerate(totals.items(), 1):
        lines.append(f"C{index} {pairs[key][0]} {pairs[key][1]} {value:.6g}f")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("run", help="KLayout-PEX's output folder (--out-dir)")
    parser.add_argument("output")
    parser.add_argument("--schematic", help="default netlist/CELL.spice")
    parser.add_argument("--sized", default="sized/lna.tcl")
    parser.add_argument("--model", default="models/inductor2.lib", help="the spiral model")
    parser.add_argument("--kpex-log", required=True, help="KLayout-PEX's console output")
    parser.add_argument("--kpex-status", required=True, type=int, help="KLayout-PEX's exit status")
    arguments = parser.parse_args()
    schematic = arguments.schematic or f"netlist/{arguments.cell}.spice"

    try:
        check_kpex(arguments.kpex_log, arguments.kpex_status)
        netlist = convert(arguments.cell, arguments.run, schematic, arguments.sized, arguments.model)
    except ConvertError as error:
        print(f"pex_convert: {arguments.cell}: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w", encoding="utf-8") as output:
        output.write(netlist)
    return 0


if __name__ == "__main__":
    sys.exit(main())
