#!/usr/bin/env python3
"""Writes KLayout-PEX's inputs for a cell: its layout flattened down to the spiral cells, and its
schematic with every MOS split into its fingers.

KLayout-PEX runs the kit's LVS without combining devices, so a MOS of ng fingers in the schematic
must stand as ng devices there, each w/ng wide. The fingers are named NAME#1 to NAME#ng, which
pex_convert.py joins again. The count comes from the schematics that signoff reads (ng= on each
X call). The layout is flattened because KLayout-PEX's copy of the deck finds a cap_cmim whose
bottom plate is drawn in two cells twice over and then extracts no device. Net texts of the
flattened cells are dropped, so that two instances of one cell do not give two nets one name.
"""

import argparse
import os
import re
import sys

import klayout.db as db

# text layers that name nets in the kit's LVS deck. The inductor's texts (27/25) and the device
# texts (63/0) stay, since they make devices.
NET_TEXTS = {(5, 25), (8, 25), (10, 25), (20, 25), (30, 25), (31, 25), (40, 25), (50, 25), (67, 25),
             (126, 25), (134, 25)}

FINGER = "#"
IND = (27, 0)

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class PrepareError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except FileNotFoundError:
        raise PrepareError(f"no {what} {path}")
    except (OSError, UnicodeDecodeError) as error:
        raise PrepareError(f"cannot read {what} {path}: {error}")


def spice_number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise PrepareError(f"{where}: {text!r} is not a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


# SPICE lines with continuations joined, each with its line number; comments stay as they are
def spice_lines(text, path):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise PrepareError(f"{path} line {number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parameters(words, where):
    found = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise PrepareError(f"{where}: garbled parameter {word!r}")
        found[key.lower()] = value
    return found


# {(subcircuit, device): ng} of every X call in the schematics, the device named without its X
def finger_counts(paths):
    counts = {}
    for path in paths:
        subcircuit = None
        for number, line in spice_lines(read_text(path, "schematic"), path):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt" and len(words) > 1:
                subcircuit = words[1].lower()
            elif keyword == ".ends":
                subcircuit = None
            elif subcircuit is not None and keyword.startswith("x"):
                where = f"{path} line {number}"
                values = parameters([word for word in words if "=" in word], where)
                ng = spice_number(values.get("ng", "1"), where)
                if ng != int(ng) or ng < 1:
                    raise PrepareError(f"{where}: ng = {values['ng']} is no count")
                key = (subcircuit, words[0][1:].lower())
                if counts.get(key, ng) != ng:
                    raise PrepareError(f"{where}: {words[0]} has ng = {ng:g} here and {counts[key]:g} elsewhere")
                counts[key] = int(ng)
    return counts


def micron(value):
    return f"{value * 1e6:.6g}u"


# the schematic for KLayout-PEX's LVS, each MOS in its fingers
def finger_view(cell, path, schematics):
    counts = finger_counts(schematics)
    lines = [f"* {cell} for KLayout-PEX's LVS, written by layout/pex_prepare.py from {path} with each MOS in its fingers"]
    subcircuit = None
    for number, line in spice_lines(read_text(path, "LVS schematic"), path):
        words = line.split()
        where = f"{path} line {number}"
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1:
            subcircuit = words[1].lower()
        elif keyword == ".ends":
            subcircuit = None
        if words and FINGER in words[0]:
            raise PrepareError(f"{where}: {words[0]} has a {FINGER}, which names the fingers of a MOS")
        if subcircuit is None or not keyword.startswith("m"):
            lines.append(line)
            continue

        key = (subcircuit, words[0].lower())
        if key not in counts:
            raise PrepareError(f"{where}: no schematic has a call X{words[0]} in subcircuit {subcircuit}, "
                               f"which gives its fingers")
        split = next((index for index, word in enumerate(words) if "=" in word), len(words))
        if split != 6:
            raise PrepareError(f"{where}: {words[0]} is no MOS with four terminals and a model")
        values = parameters(words[split:], where)
        if "m" in values:
            raise PrepareError(f"{where}: {words[0]} has m = {values['m']}, which our schematics never use")
        if "w" not in values:
            raise PrepareError(f"{where}: {words[0]} has no w")
        ng = counts[key]
        width = spice_number(values["w"], where) / ng
        others = [word for word in words[split:] if word.partition("=")[0].lower() not in ("w", "ng")]
        for finger in range(1, ng + 1) if ng > 1 else [None]:
            name = words[0] if finger is None else f"{words[0]}{FINGER}{finger}"
            lines.append(" ".join([name] + words[1:split] + [f"w={micron(width)}"] + others))
    return "\n".join(lines) + "\n"


# Every instance is flattened into the cell but those of the cells that hold an IND box, which
# keep their own texts. The deck names a spiral's nets after the IND texts LA and LB, so two flat
# spirals would give two nets those names and make each a port.
def flatten(cell, source, target):
    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        raise PrepareError(f"cannot read {source}: {str(error).splitlines()[0]}")
    top = layout.cell(cell)
    if top is None:
        raise PrepareError(f"{source} holds no cell {cell}")
    box = layout.find_layer(*IND)
    spirals = {index for index in top.called_cells()
               if box is not None and not layout.cell(index).shapes(box).is_empty()}
    for index in set(top.called_cells()) - spirals:
        for layer in layout.layer_indexes():
            info = layout.get_info(layer)
            if (info.layer, info.datatype) in NET_TEXTS:
                shapes = layout.cell(index).shapes(layer)
                for text in list(shapes.each(db.Shapes.STexts)):
                    shapes.erase(text)
    while True:
        instances = [instance for instance in top.each_inst() if instance.cell_index not in spirals]
        if not instances:
            break
        for instance in instances:
            instance.flatten(1)
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(target, options)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("cell")
    parser.add_argument("gds")
    parser.add_argument("lvs_schematic", help="the schematic for the kit's KLayout LVS, netlist/CELL.klvs.spice")
    parser.add_argument("folder", help="where CELL.gds and CELL.spice are written")
    parser.add_argument("schematics", nargs="+", help="the schematics with ng on each MOS call")
    arguments = parser.parse_args()
    try:
        view = finger_view(arguments.cell, arguments.lvs_schematic, arguments.schematics)
        os.makedirs(arguments.folder, exist_ok=True)
        flatten(arguments.cell, arguments.gds, os.path.join(arguments.folder, f"{arguments.cell}.gds"))
    except PrepareError as error:
        print(f"pex_prepare: {arguments.cell}: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(arguments.folder, f"{arguments.cell}.spice"), "w", encoding="utf-8") as output:
        output.write(view)
    return 0


if __name__ == "__main__":
    sys.exit(main())
