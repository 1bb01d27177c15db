#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# split_net.py  Subcircuit copy with one net broken at its gates
# ----------------------------------------------------------------------------
"""Copy one subcircuit of a netlist with a net broken before the gates it drives.

Every MOS gate on the net moves to NET_gates, except the gate of a device whose
drain is on the net too (a diode load), which belongs to the driving side. The
copy has NET and NET_gates as two more ports, so a testbench can inject
between them, and it equals the original once the two are joined.
"""

import argparse
import re
import sys
from pathlib import Path


class Failed(Exception):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def is_mos(words):
    return len(words) > 5 and words[0][0] in "xXmM" and re.search(r"(?i)[np]mos", words[5]) is not None


def split(text, cell, net, name):
    """Netlist text of subcircuit `name`, which is `cell` with `net` broken at its gates."""
    lines = logical_lines(text)
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"(?i)^\**\.subckt\s+{re.escape(cell)}(\s|$)", line)), None)
    if start is None:
        raise Failed(f"no subcircuit {cell}")
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"(?i)^\**\.ends\b", lines[index])), None)
    if end is None:
        raise Failed(f"subcircuit {cell} has no .ends")

    ports = lines[start].split()[2:]
    if net in ports or f"{net}_gates" in ports:
        raise Failed(f"{net} is a port of {cell}, so the break would be outside it")

    body, moved, driven = [], [], []
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        if is_mos(words) and words[2] == net:
            if words[1] == net:
                driven.append(words[0])
            else:
                words[2] = f"{net}_gates"
                moved.append(words[0])
        elif net in words[1:]:
            driven.append(words[0])
        body.append(" ".join(words))

    if not moved:
        raise Failed(f"no gate of {cell} is on {net}")
    if not driven:
        raise Failed(f"nothing in {cell} drives {net} apart from the gates")

    head = [f"* {name}: {cell} with {net} broken before the gates of {' '.join(moved)}",
            f"* {net} keeps {' '.join(driven)}",
            f".subckt {name} {' '.join(ports)} {net} {net}_gates"]
    return "\n".join(head + body + [f".ends {name}", ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--net", required=True)
    parser.add_argument("--name", required=True, help="name of the new subcircuit")
    parser.add_argument("--out", required=True, type=Path)
    arguments = parser.parse_args()
    try:
        text = split(arguments.netlist.read_text(), arguments.cell, arguments.net, arguments.name)
    except (Failed, OSError) as error:
        print(f"split_net: {arguments.netlist}: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
