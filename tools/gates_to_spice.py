#!/usr/bin/env python3
# ------------------------------------------------------------------
# gates_to_spice.py  --  Yosys cell netlist to a SPICE subcircuit
# ------------------------------------------------------------------
import argparse
import json
import os
import re
import sys
from pathlib import Path

KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TIE_CELL = "sky130_fd_sc_hd__conb_1"
RAILS = {"VGND": "VSS", "VNB": "VSS", "VPB": "VDD", "VPWR": "VDD"}
TIE_NETS = {"1": "tie_hi", "0": "tie_lo"}
TIE_PINS = ("HI", "LO")


class GateError(Exception):
    pass


# ------------------------------------------------------------------
# Kit cell library
# ------------------------------------------------------------------
def read_library(path):
    """Port order of every .subckt in a SPICE file, keyed by cell name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise GateError(f"cannot read cell library {path}: {error.strerror}") from None

    cells = {}
    header = None
    for line in text.splitlines() + [""]:
        if header is not None and line.startswith("+"):
            header += line[1:].split()
            continue
        if header is not None:
            cells[header[0]] = header[1:]
            header = None
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise GateError(f"{path}: .subckt line without a name")
            header = words[1:]

    if not cells:
        raise GateError(f"{path}: no .subckt found")
    return cells


# ------------------------------------------------------------------
# Yosys JSON netlist
# ------------------------------------------------------------------
def read_netlist(path, top):
    try:
        design = json.loads(Path(path).read_text())
    except OSError as error:
        raise GateError(f"cannot read netlist {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise GateError(f"{path} is not valid JSON ({error})") from None

    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict):
        raise GateError(f"{path} holds no Yosys modules")
    if top not in modules:
        raise GateError(f"{path} has no module {top} (found: {', '.join(modules) or 'none'})")
    module = modules[top]
    for key in ("ports", "cells"):
        if not isinstance(module.get(key), dict):
            raise GateError(f"module {top} in {path} has no '{key}' table")
    return module


# A name that starts with a digit is prefixed, because a SPICE reader may
# take a node such as 00 for ground.
def spice_name(name):
    name = re.sub(r"_+", "_", re.sub(r"[^A-Za-z0-9_]", "_", name)).strip("_")
    return f"n{name}" if name[:1].isdigit() else name


def net_names(module):
    """Map each signal bit to a SPICE net name, ports first, then public wires."""
    names = {}
    taken = {"vdd", "vss", "0", "gnd"} | {net.lower() for net in TIE_NETS.values()}

    for port, info in module["ports"].items():
        bits = info.get("bits", [])
        if len(bits) != 1:
            raise GateError(f"port {port} has {len(bits)} bits; only single-bit ports are supported")
        bit = bits[0]
        if not isinstance(bit, int):
            raise GateError(f"port {port} is tied to the constant '{bit}'")
        if bit in names:
            raise GateError(f"ports {names[bit]} and {port} share one net; buffer one of them")
        if port.lower() in taken or spice_name(port) != port:
            raise GateError(f"port name {port} cannot be used in SPICE")
        names[bit] = port
        taken.add(port.lower())

    wires = sorted(module.get("netnames", {}).items(), key=lambda item: (item[1].get("hide_name", 1), item[0]))
    for wire, info in wires:
        bits = info.get("bits", [])
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            if info.get("hide_name", 1):
                base = f"n{bit}"
            else:
                base = spice_name(f"{wire}_{index}" if len(bits) > 1 else wire) or f"n{bit}"
            name = base if base.lower() not in taken else f"{base}_{bit}"
            if name.lower() in taken:
                raise GateError(f"wire {wire} gives the net name {name}, which is already taken")
            names[bit] = name
            taken.add(name.lower())
    return names


# ------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------
# A synthesis flow ties constants with one output of a conb_1 each and
# leaves the other open, so that output gets a net of its own.
def open_net(label, pin, names):
    base = f"{spice_name(label) or 'tie'}_{pin.lower()}_open"
    taken = {name.lower() for name in names.values()}
    name = base
    suffix = 1
    while name.lower() in taken:
        suffix += 1
        name = f"{base}{suffix}"
    names[f"open:{label}:{pin}"] = name
    return name


def convert(module, library, subckt, filename="gates.spice", source="gates.json"):
    names = net_names(module)
    ports = list(module["ports"]) + ["VDD", "VSS"]
    instances = []
    used_ties = False
    driven = set()

    for label, cell in module["cells"].items():
        kind = cell.get("type", "")
        if kind not in library:
            raise GateError(f"cell {label} is of type '{kind}', which the cell library does not hold")
        connections = cell.get("connections", {})
        library_pins = library[kind]

        for pin in connections:
            if pin not in library_pins:
                raise GateError(f"cell {label} ({kind}) connects pin {pin}, which the library cell does not have")
            if pin in RAILS:
                raise GateError(f"cell {label} ({kind}) connects supply pin {pin}; rails are tied by the converter")

        nodes = []
        for pin in library_pins:
            if pin in RAILS:
                nodes.append(RAILS[pin])
                continue
            bits = connections.get(pin)
            if not bits and kind == TIE_CELL and pin in TIE_PINS:
                nodes.append(open_net(label, pin, names))
                continue
            if not bits:
                raise GateError(f"cell {label} ({kind}) leaves pin {pin} unconnected")
            if len(bits) != 1:
                raise GateError(f"cell {label} ({kind}) pin {pin} has {len(bits)} bits")
            bit = bits[0]
            if isinstance(bit, int):
                if bit not in names:
                    names[bit] = f"n{bit}"
                nodes.append(names[bit])
                driven.add(bit)
            elif bit in TIE_NETS:
                nodes.append(TIE_NETS[bit])
                used_ties = True
            else:
                raise GateError(f"cell {label} ({kind}) pin {pin} is tied to the undefined value '{bit}'")
        instances.append((kind, nodes))

    for port, info in module["ports"].items():
        if info["bits"][0] not in driven:
            raise GateError(f"port {port} reaches no cell")

    # Constants come from one kit tie cell, never from a bare rail.
    if used_ties:
        if TIE_CELL not in library:
            raise GateError(f"the netlist needs constants but the library has no {TIE_CELL}")
        tie_nodes = [RAILS.get(pin) or {"HI": TIE_NETS["1"], "LO": TIE_NETS["0"]}.get(pin) for pin in library[TIE_CELL]]
        if None in tie_nodes:
            raise GateError(f"{TIE_CELL} has a pin other than rails, HI and LO")
        instances.append((TIE_CELL, tie_nodes))

    return format_subckt(subckt, ports, instances, filename, source)


def format_subckt(subckt, ports, instances, filename, source):
    rule = "* " + "-" * 66
    lines = [
        rule,
        f"* {Path(filename).name}  --  kit cells synthesised from {Path(source).name}",
        rule,
        "* Generated by tools/gates_to_spice.py, so edit the RTL instead.",
        "",
        f".subckt {subckt} {' '.join(ports)}",
    ]
    width = max(len(" ".join(nodes)) for _, nodes in instances) if instances else 0
    label_width = len(f"x{len(instances)}")
    for index, (kind, nodes) in enumerate(instances, 1):
        lines.append(f"{f'x{index}':<{label_width}}  {' '.join(nodes):<{width}}  {kind}")
    lines += [f".ends {subckt}", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys cell netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--top", default="burlock_ctrl", help="module to convert")
    parser.add_argument("--name", default="burlock_ctrl_core", help="name of the subcircuit")
    parser.add_argument("--library", help="SPICE file of the kit cells (default: the sky130_fd_sc_hd one under $PDK_ROOT)")
    args = parser.parse_args(argv)

    try:
        library_path = args.library
        if library_path is None:
            if not os.environ.get("PDK_ROOT"):
                raise GateError("PDK_ROOT is not set and no --library was given")
            library_path = Path(os.environ["PDK_ROOT"]) / KIT_LIBRARY
        library = read_library(library_path)
        module = read_netlist(args.netlist, args.top)
        text = convert(module, library, args.name, args.output, args.netlist)
    except GateError as error:
        print(f"gates_to_spice: error: {error}", file=sys.stderr)
        return 1

    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
