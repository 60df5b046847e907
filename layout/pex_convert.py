#!/usr/bin/env python3
"""Builds a cell's extracted netlist from KLayout-PEX's LVS netlist, LVS database and capacitance CSV.

The netlist is flat. Nets and devices take their names from the schematic through the LVS
database's cross-reference, a net X1.N becoming X1_N as in Magic's extraction, and the fingers of
a MOS (NAME#1 to NAME#ng in pex_prepare.py's view) become one call again.
"""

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

import klayout.db as db

SUBSTRATE = "VSUBS"
GROUND = "0"
FINGER = re.compile(r"#\d+$")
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


# every .subckt of a netlist as {name: (ports, [(line number, words)])}
def subcircuits(text, path):
    found = {}
    current = None
    for number, line in spice_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = (words[1], [unescape(word) for word in words[2:]], [])
        elif keyword == ".ends" and current is not None:
            found[current[0]] = current[1:]
            current = None
        elif current is not None:
            current[2].append((number, words))
    if current is not None:
        raise ConvertError(f"{path}: .subckt {current[0]} has no .ends")
    return found


# a device line of the LVS netlist as (name, model, nets, parameters)
def device_line(words, where):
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
    return name, model, nets, parameters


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
    for _, model, terminals, _, _ in devices:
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


# The LVS database's cross-reference, for each layout circuit that it pairs with a schematic one:
# {"nets": {layout net: schematic net}, "devices": {layout device: (schematic device, [(terminal,
# net)] in the order of its class)}, "subcircuits": {layout instance: schematic instance}}, all by
# their expanded names, and the nets of the layout's circuit cell. Every pair must match. The
# layout's nets are taken from the database's own netlist, because walking the circuit that the
# cross-reference hands out crashed KLayout 0.30.12 as Python exited.
def cross_reference(path, cell):
    if not os.path.isfile(path):
        raise ConvertError(f"no LVS database {path}")
    database = db.LayoutVsSchematic()
    try:
        database.read(path)
    except RuntimeError as error:
        raise ConvertError(f"cannot read the LVS database {path}: {str(error).splitlines()[0]}")
    reference = database.xref()
    if reference is None:
        raise ConvertError(f"cannot read the LVS database {path}: it holds no cross-reference")
    circuits = {}
    for pair in reference.each_circuit_pair():
        if pair.first() is None or pair.second() is None:
            continue
        name = pair.first().name
        if pair.status() not in (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning):
            raise ConvertError(f"the LVS database {path} says {name} does not match its schematic ({pair.status()})")
        nets = {}
        for net_pair in reference.each_net_pair(pair):
            if net_pair.first() and net_pair.second():
                nets[net_pair.first().expanded_name()] = net_pair.second().expanded_name()
        devices = {}
        for device_pair in reference.each_device_pair(pair):
            drawn, wanted = device_pair.first(), device_pair.second()
            if drawn and wanted:
                terminals = []
                for terminal in wanted.device_class().terminal_definitions():
                    net = wanted.net_for_terminal(terminal.id())
                    terminals.append((terminal.name, net.expanded_name() if net else None))
                devices[drawn.expanded_name()] = (wanted.expanded_name(), terminals)
        instances = {}
        for instance_pair in reference.each_subcircuit_pair(pair):
            if instance_pair.first() and instance_pair.second():
                instances[instance_pair.first().expanded_name()] = instance_pair.second().expanded_name()
        circuits[name] = {"nets": nets, "devices": devices, "subcircuits": instances}
    if cell not in circuits:
        raise ConvertError(f"the LVS database {path} pairs no schematic circuit with {cell}")
    layout = database.netlist().circuit_by_name(cell)
    if layout is None:
        raise ConvertError(f"the LVS database {path} holds no layout circuit {cell}")
    return circuits, {net.expanded_name() for net in layout.each_net()}


# KLayout's SPICE reader turns names to upper case. Each word of the schematic, and each word
# without its first letter, gives its own spelling back, unless two spellings differ in case only.
def spellings(text):
    found = {}
    for word in re.findall(r"[^\s=()]+", text):
        for form in (word, word[1:]):
            if form:
                found.setdefault(form.upper(), set()).add(form)
    return {upper: forms.pop() for upper, forms in found.items() if len(forms) == 1}


# A schematic name X1.X2.N, under the instances X3 of the layout's hierarchy, as one word
# X3_X1_X2_N, each instance with its X given back. A device gets X and its element letter in
# front, and a finger loses its number.
def flat_name(instances, expanded, spelled, letter=None):
    parts = [spelled.get(part, part) for part in instances + expanded.split(".")]
    if letter is not None:
        parts[-1] = "X" + letter + FINGER.sub("", parts[-1])
    return "_".join(["X" + part for part in parts[:-1]] + [parts[-1]])


# The net that the schematic puts first of the two ends that a device may swap, the drain of a
# MOS and the first end of a resistor, with the index of the other end
def first_end(model, terminals):
    letter = MODELS[model][0]
    if letter == "M":
        return dict(terminals).get("D"), 2
    if letter == "R" and terminals:
        return terminals[0][1], 1
    return None, None


# The devices of the LVS netlist's hierarchy under the cell, each as (where, model, nets,
# parameters, call name), with the nets inside an instance named by the path of layout instances.
# Each device is named and each MOS and resistor turned as the schematic has it. Returns the
# devices and {net: name} of the nets inside instances.
def flat_devices(netlist, path, cell, reference, spelled):
    found = []
    inner = {}

    def walk(circuit, connections, drawn, wanted):
        if circuit not in reference:
            raise ConvertError(f"the LVS database pairs no schematic circuit with {circuit}")
        _, body = netlist[circuit]
        names = reference[circuit]

        def net(local):
            if local in connections:
                return connections[local]
            key = "/".join(drawn + [local])
            if key not in inner:
                inner[key] = flat_name(wanted, names["nets"][local], spelled) if local in names["nets"] \
                    else "n" + re.sub(r"[^A-Za-z0-9_]", "", key)
            return key

        for number, words in body:
            where = f"{path} line {number}"
            if words[0][0] in "Xx":
                child = words[-1]
                if child not in netlist or len(words) - 2 != len(netlist[child][0]):
                    raise ConvertError(f"{where}: {words[0]} calls {child}, which the netlist does not define "
                                       f"with {len(words) - 2} ports")
                instance = unescape(words[0])[1:]
                if instance not in names["subcircuits"]:
                    raise ConvertError(f"{where}: {words[0]}: no schematic instance in the LVS database's "
                                       f"cross-reference")
                ports = netlist[child][0]
                walk(child, dict(zip(ports, (net(unescape(word)) for word in words[1:-1]))),
                     drawn + [unescape(words[0])], wanted + names["subcircuits"][instance].split("."))
                continue
            name, model, nets, parameters = device_line(words, where)
            if name[1:] not in names["devices"]:
                raise ConvertError(f"{where}: {name}: no schematic device in the LVS database's cross-reference")
            device, terminals = names["devices"][name[1:]]
            first, other = first_end(model, terminals)
            mapped = [names["nets"].get(local) for local in nets]
            if first is not None and mapped[other] == first and mapped[0] != first:
                nets = list(nets)
                nets[0], nets[other] = nets[other], nets[0]
            call = flat_name(wanted, device, spelled, MODELS[model][0])
            found.append((where, model, [net(local) for local in nets], parameters, call))

    if cell not in netlist:
        raise ConvertError(f"{path} holds no complete .subckt {cell}")
    walk(cell, {port: port for port in netlist[cell][0]}, [], [])
    return found, inner


# One call for each schematic device. The fingers of a MOS must agree in model, length, gate, bulk
# and drain and source, and their widths add up. Returns a list of (call name, model, nets,
# parameters) in the order of the names.
def schematic_devices(devices):
    calls = {}
    for where, model, nets, parameters, call in devices:
        if MODELS[model][0] != "M":
            if call in calls:
                raise ConvertError(f"{where}: {call} stands for two devices of the layout")
            calls[call] = (call, model, nets, parameters)
            continue
        if call not in calls:
            calls[call] = (call, model, nets, {"w": 0.0, "l": parameter(parameters, "l", where), "ng": 0})
        _, first_model, first_nets, merged = calls[call]
        if (first_model != model or abs(merged["l"] - parameter(parameters, "l", where)) > 1e-12
                or first_nets != nets):
            raise ConvertError(f"{where}: the fingers of {call} differ in model, length or nets")
        merged["w"] += parameter(parameters, "w", where)
        merged["ng"] += 1
    return [calls[call] for call in sorted(calls)]


def device_call(device, rename, feed):
    name, model, nets, parameters = device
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
    return f"{name} {terminals} {model} {values}"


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
# multiplier carries the cap corner. One whose ends are on the same net, as for a lead on the
# substrate's net, is left out.
def spiral_capacitors(device, rename, capacitances):
    name, _, nets, _ = device
    base = "C" + name[1:]
    la, lb, substrate = (rename[net] for net in nets)
    lines = []
    for suffix, (first, second), value in zip("ABU", ((la, substrate), (lb, substrate), (la, lb)), capacitances):
        if value > 0 and first != second:
            lines.append(f"{base}{suffix} {first} {second} {value * 1e15:.6g}f m={{cap_cpara}}")
    return lines


def run_files(run, cell):
    folders = glob.glob(os.path.join(glob.escape(run), f"*__{glob.escape(cell)}"))
    if len(folders) != 1:
        raise ConvertError(f"{run} holds {len(folders)} KLayout-PEX result folders of {cell}, not one")
    folder = folders[0]
    return (os.path.join(folder, f"{cell}_lvs.log"), os.path.join(folder, f"{cell}_extracted.cir"),
            os.path.join(folder, f"{cell}_k25d_pex_netlist.csv"), os.path.join(folder, f"{cell}.lvsdb.gz"))


def convert(cell, run, schematic, sized, model_file, lvs_schematic):
    lvs_log, lvs_netlist, capacitance_csv, database = run_files(run, cell)
    check_lvs(lvs_log)
    ports = schematic_ports(schematic, cell)
    netlist = subcircuits(read_text(lvs_netlist, "LVS netlist"), lvs_netlist)
    if cell not in netlist:
        raise ConvertError(f"{lvs_netlist} holds no complete .subckt {cell}")
    extracted_ports = netlist[cell][0]
    missing = [port for port in ports if port not in extracted_ports]
    if missing:
        raise ConvertError(f"the extracted ports {' '.join(extracted_ports)} lack the schematic's "
                           f"{' '.join(missing)}")
    capacitances = read_capacitances(capacitance_csv)
    reference, layout_nets = cross_reference(database, cell)

    # a label on an inner net of the top cell makes a port of the layout, which must be an inner
    # net of the schematic too
    top = reference[cell]["nets"]
    for port in extracted_ports:
        if port not in ports and (port not in top or top[port].upper() in (name.upper() for name in ports)):
            raise ConvertError(f"the extracted port {port} is no inner net of the schematic")
    spelled = spellings(read_text(lvs_schematic, "LVS schematic"))
    devices, inner = flat_devices(netlist, lvs_netlist, cell, reference, spelled)

    # nets by their schematic names, and those that have none by their layout names
    rename = {port: port for port in ports}
    for net in sorted(layout_nets - set(ports)):
        rename[net] = flat_name([], top[net], spelled) if net in top else "n" + re.sub(r"[^A-Za-z0-9_]", "", net)
    rename.update(inner)
    taken = {}
    for net, name in rename.items():
        if name.upper() in taken or name == GROUND:
            raise ConvertError(f"nets {taken.get(name.upper(), GROUND)} and {net} would both be named {name}")
        taken[name.upper()] = net
    for where, _, terminals, _, _ in devices:
        for net in terminals:
            if net not in rename:
                raise ConvertError(f"{where}: net {net} is not in the LVS database")

    # the substrate takes the name of the net that the taps tie it to, or the ground of the bench
    # where no device reaches it, as in Magic's extraction
    substrate = substrate_net(devices)
    notes = []
    if any(SUBSTRATE in (first, second) for first, second, _, _ in capacitances):
        if substrate is None:
            rename[SUBSTRATE] = GROUND
            notes.append(f"* No device of {cell} reaches the substrate, so its capacitance goes to {GROUND}.")
        elif substrate not in ports:
            raise ConvertError(f"the substrate net {substrate} is no port, so no tap ties it")
        else:
            rename[SUBSTRATE] = rename[substrate]

    # capacitances between the same two nets add up, in the order of the names with 0 last, and
    # those within one net are dropped
    totals = {}
    for first, second, value, where in capacitances:
        for net in (first, second):
            if net not in layout_nets and net != SUBSTRATE:
                raise ConvertError(f"{where}: net {net} is not in the LVS netlist")
        pair = tuple(sorted((rename[first], rename[second]), key=lambda name: (name == GROUND, name)))
        if pair[0] != pair[1]:
            totals[pair] = totals.get(pair, 0.0) + value
    totals = {pair: totals[pair] for pair in sorted(totals, key=lambda pair: [(name == GROUND, name) for name in pair])
              if totals[pair] > 0}

    merged = schematic_devices(devices)
    feed = spiral_feed(sized) if any(model == "inductor" for _, model, _, _ in merged) else 0.0
    lines = [f"* {cell} extracted by KLayout-PEX (2.5D, devices black-boxed), from {run}", *notes,
             "",
             f".subckt {cell} {' '.join(ports)}"]
    spirals = [device for device in merged if device[1] == "inductor"]
    spiral_caps = {}
    if spirals:
        geometries = [spiral_geometry(device[3], device[0], feed) for device in spirals]
        spiral_caps = dict(zip((device[0] for device in spirals), spiral_capacitances(model_file, geometries)))
    device_nets = set(ports)
    for device in merged:
        lines.append(device_call(device, rename, feed))
        device_nets.update(rename[net] for net in device[2])
        if device[0] in spiral_caps:
            lines += spiral_capacitors(device, rename, spiral_caps[device[0]])
    for index, ((first, second), value) in enumerate(totals.items(), 1):
        lines.append(f"C{index} {first} {second} {value:.6g}f")

    # ngspice needs a DC path from metal that reaches no device, as Magic's extraction gives it
    floating = sorted({net for key in totals for net in key} - device_nets - {GROUND})
    lines += [f"Rfloat{index} {net} {GROUND} 1e15" for index, net in enumerate(floating, 1)]
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("run", help="KLayout-PEX's output folder (--out-dir)")
    parser.add_argument("output")
    parser.add_argument("--schematic", help="default netlist/CELL.spice")
    parser.add_argument("--lvs-schematic", required=True, help="the schematic of KLayout-PEX's LVS, which spells the names")
    parser.add_argument("--sized", default="sized/lna.tcl")
    parser.add_argument("--model", default="models/inductor2.lib", help="the spiral model")
    parser.add_argument("--kpex-log", required=True, help="KLayout-PEX's console output")
    parser.add_argument("--kpex-status", required=True, type=int, help="KLayout-PEX's exit status")
    arguments = parser.parse_args()
    schematic = arguments.schematic or f"netlist/{arguments.cell}.spice"

    try:
        check_kpex(arguments.kpex_log, arguments.kpex_status)
        netlist = convert(arguments.cell, arguments.run, schematic, arguments.sized, arguments.model,
                          arguments.lvs_schematic)
    except ConvertError as error:
        print(f"pex_convert: {arguments.cell}: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w", encoding="utf-8") as output:
        output.write(netlist)
    return 0


if __name__ == "__main__":
    sys.exit(main())
