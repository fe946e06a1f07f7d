#!/usr/bin/env python3
"""Estimated wire loads against a drawn block's extraction"""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
LOAD_MODEL = "cparasitic"


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt_lines(text, name):
    """Ports and the split lines of subcircuit name: (ports, [words])."""
    ports, body = None, []
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            ports, body = words[2:], []
            continue
        if ports is None:
            continue
        if keyword == ".ends":
            return ports, body
        body.append(words)
    if ports is None:
        raise ValueError(f"no subcircuit {name}")
    raise ValueError(f"subcircuit {name} has no .ends")


def subckt(text, name):
    """Ports and instances of subcircuit name: (ports, [(instance, nodes, model)])."""
    ports, lines = subckt_lines(text, name)
    body = []
    for words in lines:
        if words[0].lower().startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise ValueError(f"unreadable instance in {name}: {' '.join(words)}")
            body.append((words[0], nodes[:-1], nodes[-1]))
    return ports, body


def priced_ports(extracted, name):
    """Ports of the extracted subcircuit that carry wire capacitance."""
    try:
        ports, lines = subckt_lines(extracted, name)
    except ValueError as error:
        raise ValueError(f"extracted: {error}") from None
    priced = set()
    for words in lines:
        if words[0][0] in "cC" and len(words) >= 4:
            priced.update(node for node in words[1:3] if node in ports)
    if not priced:
        raise ValueError(f"extracted subcircuit {name} carries no wire capacitance")
    return priced


def duplicate_loads(parent_text, parent, child, child_ports, priced):
    """Estimated loads in parent on nets that only the drawn child reaches, where its extraction prices them.

    A net that the parent also takes to another block (the wire between the two pairs, a word
    line across the row) has wire outside the child, so its estimate stays.
    """
    _, body = subckt(parent_text, parent)
    reach = {}
    for instance, nodes, model in body:
        if model == LOAD_MODEL:
            continue
        for node in nodes:
            reach.setdefault(node, set()).add(model)
    found = []
    children = [(instance, nodes) for instance, nodes, model in body if model == child]
    if not children:
        raise ValueError(f"{parent} holds no {child}")
    for instance, nodes in children:
        if len(nodes) != len(child_ports):
            raise ValueError(f"{instance} has {len(nodes)} nodes, {child} has {len(child_ports)} ports")
        port_of = dict(zip(nodes, child_ports))
        for load, load_nodes, model in body:
            if model != LOAD_MODEL:
                continue
            for node in load_nodes:
                if node in port_of and port_of[node] in priced and reach.get(node) == {child}:
                    found.append((load, node, port_of[node]))
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted", type=pathlib.Path, help="the drawn column's extracted netlist")
    args = parser.parse_args()
    extracted = args.extracted.read_text()
    priced = priced_ports(extracted, "column")
    ports, _ = subckt((ROOT / "spice" / "column.sp").read_text(), "column")
    print(f"column: {len(priced)} of {len(ports)} ports carry extracted wire")
    found = duplicate_loads((ROOT / "spice" / "bitslice.sp").read_text(), "bitslice", "column", ports, priced)
    for load, net, port in found:
        print(f"bitslice: {load} on {net} duplicates the extracted wire of column port {port}")
    if found:
        sys.exit(1)
    print("bitslice: no estimated load duplicates the extracted column")


if __name__ == "__main__":
    main()
