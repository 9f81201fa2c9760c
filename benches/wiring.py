#!/usr/bin/env python3
"""Extracted wiring capacitance of named nets, and a net's resistance from its port, from a netlist that signoff extract wrote.

    python3 benches/wiring.py build/extracted/release_array.spice [NET ...]
    python3 benches/wiring.py build/extracted/release_array.spice --between PH1 OUTN
    python3 benches/wiring.py build/extracted/release_array.spice --resistance VDD

A net's wiring capacitance is the sum of every extracted capacitor with one end on it, to ground
and to other nets alike. Magic names the pieces of a net NET__..., and those count with it. The
resistance of a piece is taken from the port node over the net's own resistor network, with every
other net left open.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from extracted import Unreadable, net, subcircuit
from tree_skew import resistances as pin_resistances

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)F?$", re.I)


def farads(text):
    found = VALUE.match(text)
    if not found:
        raise Unreadable(f"{text} is not a capacitance")
    return float(found.group(1)) * UNITS[found.group(2).lower()]


def capacitances(text, cell):
    """{NET: farads} over the capacitors of cell's subcircuit, every net with at least one."""
    found = {}
    for words in subcircuit(text, cell):
        if words[0].lower().startswith("c"):
            if len(words) < 4:
                raise Unreadable(f"capacitor line '{' '.join(words)}' has no value")
            value = farads(words[3])
            for name in {net(words[1]), net(words[2])}:
                found[name] = found.get(name, 0.0) + value
    return found


def between(text, cell, first, second):
    """Farads of the capacitors with one end on net first and the other on net second."""
    pair = {first.upper(), second.upper()}
    if len(pair) != 2:
        raise Unreadable(f"{first} and {second} are one net")
    total = 0.0
    for words in subcircuit(text, cell):
        if words[0].lower().startswith("c"):
            if len(words) < 4:
                raise Unreadable(f"capacitor line '{' '.join(words)}' has no value")
            if {net(words[1]), net(words[2])} == pair:
                total += farads(words[3])
    return total


def resistances(text, cell, name):
    """Ohms from the port node of net name to each other piece of it, over the resistors between its pieces."""
    name = name.upper()
    pieces = {node for words in subcircuit(text, cell) if words[0].lower().startswith("r") and len(words) > 3
              and net(words[1]) == net(words[2]) == name for node in words[1:3]}
    if name not in pieces:
        raise Unreadable(f"no resistor of net {name} reaches its port node")
    others = sorted(pieces - {name})
    return dict(zip(others, pin_resistances(text, name, others, cell=cell)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="extracted wiring capacitance of nets, in fF")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="*")
    parser.add_argument("--cell", help="subcircuit, by default the netlist's file name")
    parser.add_argument("--between", nargs=2, metavar="NET", help="the capacitance between two nets alone")
    parser.add_argument("--resistance", metavar="NET",
                        help="the least, median and largest resistance from the net's port to its other pieces")
    args = parser.parse_args(argv)
    path = Path(args.netlist)
    cell = args.cell or path.stem
    try:
        if args.resistance:
            ohms = sorted(resistances(path.read_text(), cell, args.resistance).values())
            print(f"{args.resistance} from its port: {len(ohms)} pieces, least {ohms[0]:.2f} ohm, "
                  f"median {float(np.median(ohms)):.2f} ohm, largest {ohms[-1]:.2f} ohm")
            return 0
        if args.between:
            first, second = args.between
            value = between(path.read_text(), cell, first, second)
            print(f"{first} to {second} = {value * 1e15:.2f} fF")
            return 0
        found = capacitances(path.read_text(), cell)
        missing = [name for name in args.nets if name.upper() not in found]
        if missing:
            raise Unreadable(f"no capacitor on {', '.join(missing)}")
    except (OSError, Unreadable) as error:
        print(f"wiring: {path}: {error}", file=sys.stderr)
        return 1
    for name in args.nets or sorted(found):
        print(f"{name} = {found[name.upper()] * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
