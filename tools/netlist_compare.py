#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# netlist_compare.py  Same circuit in two subcircuit netlists
# ----------------------------------------------------------------------------
"""Compare two netlists of one cell device by device.

Devices are matched by instance name. Two netlists hold the same circuit when
both have the same devices, each with the same model, the same parameters and
the same nodes in order. Comment lines and the order of lines are ignored.
Prints each difference and a summary line, and exits 1 on any difference.
"""

import argparse
import sys


def devices(path):
    """Instance name -> (nodes, model, parameters) for every device line."""
    lines = []
    with open(path) as netlist:
        for raw in netlist:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)

    found = {}
    for line in lines:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        name = words[0]
        positional = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if name in found:
            raise SystemExit(f"{path}: instance {name} appears twice")
        found[name] = (tuple(positional[:-1]), positional[-1], parameters)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("old")
    parser.add_argument("new")
    arguments = parser.parse_args()

    old = devices(arguments.old)
    new = devices(arguments.new)
    differences = 0

    for name in sorted(set(old) - set(new)):
        print(f"only in {arguments.old}: {name}")
        differences += 1
    for name in sorted(set(new) - set(old)):
        print(f"only in {arguments.new}: {name}")
        differences += 1

    for name in sorted(set(old) & set(new)):
        old_nodes, old_model, old_parameters = old[name]
        new_nodes, new_model, new_parameters = new[name]
        if old_model != new_model:
            print(f"{name}: model {old_model} -> {new_model}")
            differences += 1
        if old_nodes != new_nodes:
            print(f"{name}: nodes {' '.join(old_nodes)} -> {' '.join(new_nodes)}")
            differences += 1
        if old_parameters != new_parameters:
            print(f"{name}: parameters {old_parameters} -> {new_parameters}")
            differences += 1

    verdict = "same circuit" if differences == 0 else f"{differences} differences"
    print(f"{len(old)} devices against {len(new)}: {verdict}")
    sys.exit(0 if differences == 0 else 1)


if __name__ == "__main__":
    main()
