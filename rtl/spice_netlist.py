#!/usr/bin/env python3
"""Yosys JSON to kit-cell SPICE netlist."""

import argparse
import json
import os
import re
import sys

POWER = ("VDD", "VSS")
CONSTANTS = {"0": "VSS", "1": "VDD"}
LINE_WIDTH = 100


class NetlistError(Exception):
    pass


def kit_spice_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    return os.path.join(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                        "sg13g2_stdcell.spice")


def read_kit(path):
    """Return {cell: (ports, transistors)} from the kit's cell SPICE."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read the kit SPICE: {error}")

    # Join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    name = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            cells[name] = [ports, 0]
        elif keyword == ".ends":
            name = None
        elif name and keyword.startswith(("x", "m")) and re.search(r"\bsg13_\w*(nmos|pmos)\b", line):
            cells[name][1] += 1
    if not cells:
        raise NetlistError(f"no .subckt found in the kit SPICE {path}")
    return {name: (ports, count) for name, (ports, count) in cells.items()}


def read_json(path, top):
    try:
        with open(path) as handle:
            design = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read the netlist: {error}")
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not valid JSON: {error}")

    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict):
        raise NetlistError(f"{path} has no 'modules' object")
    if top is None:
        tops = [name for name, module in modules.items()
                if isinstance(module, dict) and module.get("attributes", {}).get("top")]
        if len(tops) != 1:
            raise NetlistError(f"{path}: cannot tell the top module, give --top")
        top = tops[0]
    module = modules.get(top)
    if not isinstance(module, dict):
        raise NetlistError(f"{path} has no module '{top}'")
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key, {}), dict):
            raise NetlistError(f"{path}: '{key}' of module '{top}' is not an object")
    return top, module


def spice_name(text):
    name = re.sub(r"[^A-Za-z0-9_]", "_", text)
    if not name or not name[0].isalpha():
        name = "n" + name
    return name


def bit_names(name, entry):
    bits = entry.get("bits")
    if not isinstance(bits, list) or not bits:
        raise NetlistError(f"'{name}' has no bits")
    if len(bits) == 1:
        return [(bits[0], name)]
    offset = entry.get("offset", 0)
    indices = range(offset, offset + len(bits))
    if entry.get("upto"):
        indices = reversed(indices)
    return [(bit, f"{name}{index}") for bit, index in zip(bits, indices)]


def name_nets(module):
    """Map every bit to a SPICE node and list the subcircuit ports in order."""
    nets = {}
    taken = set(POWER) | {"0", "GND"}
    ports = []

    # Name the ports first
    for port, entry in module.get("ports", {}).items():
        for bit, name in bit_names(port, entry):
            node = spice_name(name)
            if node.upper() in taken or node in ports:
                raise NetlistError(f"port '{name}' clashes with another port or a rail")
            if not isinstance(bit, int):
                raise NetlistError(f"port '{name}' is tied to a constant, which a subcircuit "
                                   f"port cannot express")
            if bit in nets:
                raise NetlistError(f"ports '{nets[bit]}' and '{name}' are the same net")
            nets[bit] = node
            ports.append(node)
            taken.add(node.upper())

    # Name the public internal nets
    for netname, entry in sorted(module.get("netnames", {}).items()):
        if entry.get("hide_name") or netname.startswith("$"):
            continue
        for bit, name in bit_names(netname, entry):
            if not isinstance(bit, int) or bit in nets:
                continue
            node = spice_name(name)
            while node.upper() in taken:
                node += "_"
            nets[bit] = node
            taken.add(node.upper())
    return ports, nets


def node_of(bit, nets, where):
    if isinstance(bit, int):
        if bit not in nets:
            nets[bit] = f"net{bit}"
        return nets[bit]
    if bit in CONSTANTS:
        return CONSTANTS[bit]
    raise NetlistError(f"{where} is driven by '{bit}', which is not a net or 0 or 1")


def convert(module, top, kit):
    ports, nets = name_nets(module)
    instances = []
    names = set()
    transistors = 0

    for cell_name, cell in module.get("cells", {}).items():
        kind = cell.get("type")
        if kind not in kit:
            raise NetlistError(f"cell '{cell_name}' is of type '{kind}', which the kit SPICE "
                               f"does not define")
        kit_ports, count = kit[kind]
        transistors += count
        connections = cell.get("connections", {})
        signal_ports = [port for port in kit_ports if port not in POWER]

        # Check the pins against the kit
        missing = [port for port in signal_ports if port not in connections]
        if missing:
            raise NetlistError(f"cell '{cell_name}' ({kind}) leaves {', '.join(missing)} "
                               f"unconnected")
        extra = [port for port in connections if port not in kit_ports]
        if extra:
            raise NetlistError(f"cell '{cell_name}' ({kind}) connects {', '.join(extra)}, "
                               f"which the kit cell lacks")

        # Connect the pins in kit order
        nodes = []
        for port in kit_ports:
            if port in POWER and port not in connections:
                nodes.append(port)
                continue
            bits = connections[port]
            if not isinstance(bits, list) or len(bits) != 1:
                raise NetlistError(f"cell '{cell_name}' pin {port} must connect exactly one bit")
            nodes.append(node_of(bits[0], nets, f"cell '{cell_name}' pin {port}"))

        # Name the instance
        if cell.get("hide_name") or cell_name.startswith("$"):
            stem = re.sub(r"^sg13g2_|_\d+$", "", kind)
            base = "X" + spice_name(f"{stem}_{nodes[0]}")
        else:
            base = "X" + spice_name(cell_name)
        instance = base
        suffix = 1
        while instance.upper() in names:
            suffix += 1
            instance = f"{base}_{suffix}"
        names.add(instance.upper())
        instances.append(f"{instance} {' '.join(nodes)} {kind}")

    return ports, instances, transistors


def wrap(words):
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + 1 + len(word) > LINE_WIDTH:
            lines.append("+ " + word)
        else:
            lines[-1] += " " + word
    return lines


def source_of(module, json_path):
    source = module.get("attributes", {}).get("src", "")
    source = source.split("|")[0].rsplit(":", 1)[0] if source else ""
    return source or json_path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist as kit-cell SPICE.")
    parser.add_argument("json", help="Yosys JSON netlist")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--top", help="module to write (default: the one marked top)")
    parser.add_argument("--kit", default=kit_spice_path(), help="kit standard-cell SPICE")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.kit:
            raise NetlistError("PDK_ROOT is not set and no --kit was given")
        kit = read_kit(arguments.kit)
        top, module = read_json(arguments.json, arguments.top)
        ports, instances, transistors = convert(module, top, kit)
    except NetlistError as error:
        print(f"spice_netlist: error: {error}", file=sys.stderr)
        return 1

    # Write the subcircuit
    lines = [f"* {top} mapped to sg13g2 cells, generated by rtl/spice_netlist.py from "
             f"{source_of(module, arguments.json)}"]
    lines += wrap([".subckt", top] + ports + list(POWER))
    lines += instances
    lines.append(".ends")
    directory = os.path.dirname(arguments.output)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(arguments.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"spice_netlist: {top}: {len(instances)} cells, {transistors} transistors, "
          f"{len(ports)} ports -> {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
