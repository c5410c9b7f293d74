#!/usr/bin/env python3
"""Wiring capacitance of named nets in an extracted netlist, with each net's largest neighbours."""

import argparse
import re
import sys

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
VALUE = re.compile(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)([fpna]?)", re.IGNORECASE)


def capacitance(text):
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(f"capacitor value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def read(path, cell):
    """{net: {other net: farads}} over the capacitors of .subckt cell."""
    pairs, inside, found = {}, False, False
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                inside = words[1] == cell
                found = found or inside
            elif words[0].lower() == ".ends":
                inside = False
            elif inside and words[0][0] in "cC":
                if len(words) < 4:
                    raise ValueError(f"capacitor line {line.strip()!r}")
                value = capacitance(words[3])
                for net, other in ((words[1], words[2]), (words[2], words[1])):
                    pairs.setdefault(net, {}).setdefault(other, 0.0)
                    pairs[net][other] += value
    if not found:
        raise ValueError(f"no .subckt {cell} in {path}")
    return pairs


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("cell")
    parser.add_argument("nets", nargs="+")
    args = parser.parse_args()
    try:
        pairs = read(args.netlist, args.cell)
        for net in args.nets:
            if net not in pairs:
                raise ValueError(f"net {net} has no capacitor in {args.cell}")
            near = sorted(pairs[net].items(), key=lambda item: -item[1])[:3]
            total = sum(pairs[net].values())
            print(f"{net} = {total * 1e15:.2f} fF (" +
                  ", ".join(f"{other} {value * 1e15:.2f}" for other, value in near) + ")")
    except (OSError, ValueError) as error:
        print(f"net_wiring.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
