#!/usr/bin/env python3
"""Netlist of a release candidate with its wiring estimated from a floorplan.

    python3 benches/release/floorplan.py unit|bit [--pair release_pair_driven] [--summary]

The array is four rows of four slots with a ring of dummies around it, and the block's pins
and the digital row lie above it. Every wire is routed as a balanced tree from the array's
centre, with Manhattan segments, and each segment is a pi of its resistance and capacitance.
"""

import argparse
import sys
from dataclasses import dataclass

# groups placed about the centre, 'x' is a dummy slot
MAP = ("3231",
       "23x3",
       "3032",
       "1323")
PAIRS = {3: 8, 2: 4, 1: 2, 0: 1}
PHASE = {3: 1, 2: 2, 1: 3, 0: 3}
CAP_PER_UM = 0.2e-15  # Metal2 and Metal3 at minimum width between neighbours
OHM_PER_UM = 0.44  # 88 mOhm a square at 0.2 um
GATE_LOAD = 9e-15  # one switch's gate, for sizing the stages of candidate bit
DATA_LOAD = 10e-15  # data inputs of one pair of stages
DRIVE = 10e-15  # load for each unit of a bit input's size


@dataclass(frozen=True)
class Floorplan:
    name: str
    pitch: tuple  # slot width and height in um
    ring: float  # height of the dummy row above the array
    row: float  # height of the digital row, 0 where the stages sit in the units
    stub: float  # wire from a stage to its switch pair's gates, um


FLOORPLANS = {
    "unit": Floorplan("unit", (22.0, 30.0), 14.0, 0.0, 8.0),
    "bit": Floorplan("bit", (22.0, 22.0), 14.0, 12.0, 0.0),
}


def slots(plan, bit):
    """Centres of the slots of a bit, relative to the array's centre, in um."""
    width, height = plan.pitch
    return [((column - 1.5) * width, (1.5 - row) * height)
            for row, line in enumerate(MAP) for column, mark in enumerate(line) if mark == str(bit)]


def distance(a, b):
    return abs(a[0] - b[0]) + abs(a[1] - b[1])


def tree(root, leaves):
    """(segments, depth) of a balanced tree from root to leaves.

    Segments are (parent index, child index, length in um), node 0 is the root and the leaves
    follow in the order given. Leaves are split in halves along their wider spread, and the
    shorter of two sibling paths is lengthened to the longer one, so every leaf sees the same
    wire length from the root.
    """
    nodes = [root] + list(leaves)

    def grow(parent, members):
        if len(members) == 1:
            length = distance(nodes[parent], nodes[members[0]])
            return [(parent, members[0], length)], length
        points = [nodes[m] for m in members]
        axis = 0 if max(p[0] for p in points) - min(p[0] for p in points) >= \
            max(p[1] for p in points) - min(p[1] for p in points) else 1
        ordered = sorted(members, key=lambda m: nodes[m][axis])
        halves = [ordered[:len(ordered) // 2], ordered[len(ordered) // 2:]]
        below = []
        for half in halves:
            if len(half) == 1:
                below.append(([], half[0], 0.0))
                continue
            centre = tuple(sum(nodes[m][k] for m in half) / len(half) for k in (0, 1))
            nodes.append(centre)
            index = len(nodes) - 1
            found, depth = grow(index, half)
            below.append((found, index, depth))
        reach = [distance(nodes[parent], nodes[index]) + depth for _, index, depth in below]
        longest = max(reach)
        out = []
        for (found, index, depth), path in zip(below, reach):
            out.append((parent, index, distance(nodes[parent], nodes[index]) + longest - path))
            out += found
        return out, longest

    return grow(0, list(range(1, len(leaves) + 1)))


def wire(lines, net, segments, leaves, prefix):
    """Pi sections of a tree; node 0 is net and leaf k is leaves[k - 1]."""
    def name(index):
        if index == 0:
            return net
        if index <= len(leaves):
            return leaves[index - 1]
        return f"{prefix}_n{index}"

    total = 0.0
    for number, (parent, child, length) in enumerate(segments):
        a, b = name(parent), name(child)
        cap = length * CAP_PER_UM / 2
        lines += [f"r{prefix}_{number} {a} {b} {max(length * OHM_PER_UM, 0.01):.3f}",
                  f"c{prefix}_{number}a {a} VSS {cap:.4g}", f"c{prefix}_{number}b {b} VSS {cap:.4g}"]
        total += length
    return total


def netlist(plan, pair="release_pair", balance=None):
    """release_dac of a floorplan with its pair cell, and a summary {net: wire length in um}.

    balance gives a dummy load in F for phase nets, placed where the net's tree starts, so that
    identical drivers see one load on every phase pin."""
    top = 2 * plan.pitch[1] + plan.ring
    lines = [f"* candidate {plan.name}, written by benches/release/floorplan.py {plan.name}",
             ".subckt release_dac D3 D2 D1 D0 PH1 PH1B PH2 PH2B PH3 PH3B OUTP OUTN VBN VCAS VDD VSS"]
    summary = {}
    starts = {}
    if plan.name == "unit":
        for phase in (1, 2, 3):
            bits = [bit for bit in PAIRS if PHASE[bit] == phase]
            leaves = [(bit, k) for bit in bits for k in range(PAIRS[bit])]
            points = [p for bit in bits for p in slots(plan, bit)]
            segments, _ = tree((0.0, 0.0), points)
            for net, node in ((f"PH{phase}", "p"), (f"PH{phase}B", "b")):
                lines.append(f"* {net}: trunk from the pins, then a tree to {len(points)} stages")
                lines += [f"rt{net} {net} c{net} {top * OHM_PER_UM:.3f}",
                          f"ct{net}a {net} VSS {top * CAP_PER_UM / 2:.4g}", f"ct{net}b c{net} VSS {top * CAP_PER_UM / 2:.4g}"]
                summary[net] = top + wire(lines, f"c{net}", segments, [f"{node}{b}_{k}" for b, k in leaves], net.lower())
                starts[net] = f"c{net}"
        for bit in PAIRS:
            points = slots(plan, bit)
            segments, _ = tree((0.0, 0.0), points)
            net = f"DB{bit}"
            lines.append(f"* data line of bit {bit}, routed with its phase pair")
            length = top + sum(s[2] for s in segments)
            size = (length * CAP_PER_UM + PAIRS[bit] * DATA_LOAD) / DRIVE
            lines += [f"xi{bit} D{bit} {net} VDD VSS bit_input n={size:.2f}",
                      f"rt{net} {net} c{net} {top * OHM_PER_UM:.3f}",
                      f"ct{net}a {net} VSS {top * CAP_PER_UM / 2:.4g}", f"ct{net}b c{net} VSS {top * CAP_PER_UM / 2:.4g}"]
            summary[net] = top + wire(lines, f"c{net}", segments, [f"d{bit}_{k}" for k in range(PAIRS[bit])], net.lower())
            stub = plan.stub * CAP_PER_UM
            for k in range(PAIRS[bit]):
                tag = f"{bit}_{k}"
                lines += [f"xs{tag} d{tag} p{tag} b{tag} gp{tag} gn{tag} VDD VSS {pair}",
                          f"cgp{tag} gp{tag} VSS {stub:.4g}", f"cgn{tag} gn{tag} VSS {stub:.4g}",
                          f"xu{tag} OUTP OUTN gp{tag} gn{tag} VBN VCAS VSS unit_source"]
            summary[f"GP{bit}"] = plan.stub
    else:
        # stages in the digital row, each driving its lines down to the array's centre and on
        for bit in PAIRS:
            points = slots(plan, bit)
            segments, _ = tree((0.0, 0.0), points)
            trunk = top + plan.row / 2
            load = (trunk + sum(s[2] for s in segments)) * CAP_PER_UM + PAIRS[bit] * GATE_LOAD
            scale = load / (20e-15)
            phase = PHASE[bit]
            lines.append(f"* bit {bit}: stage scaled by {scale:.2f} for {load * 1e15:.0f} fF of line")
            lines += [f"xi{bit} D{bit} DB{bit} VDD VSS bit_input n={scale:.3f}",
                      f"xs{bit} DB{bit} PH{phase} PH{phase}B GP{bit} GN{bit} VDD VSS {pair} s={scale:.3f}"]
            for line in ("GP", "GN"):
                net = f"{line}{bit}"
                lines += [f"rt{net} {net} c{net} {trunk * OHM_PER_UM:.3f}",
                          f"ct{net}a {net} VSS {trunk * CAP_PER_UM / 2:.4g}", f"ct{net}b c{net} VSS {trunk * CAP_PER_UM / 2:.4g}"]
                summary[net] = trunk + wire(lines, f"c{net}", segments,
                                            [f"{line.lower()}{bit}_{k}" for k in range(PAIRS[bit])], net.lower())
            for k in range(PAIRS[bit]):
                tag = f"{bit}_{k}"
                lines.append(f"xu{tag} OUTP OUTN gp{tag} gn{tag} VBN VCAS VSS unit_source")
        for phase in (1, 2, 3):
            for net in (f"PH{phase}", f"PH{phase}B"):
                lines.append(f"c{net.lower()} {net} VSS {plan.row * CAP_PER_UM:.4g}")
                summary[net] = plan.row
                starts[net] = net
    for net, load in (balance or {}).items():
        if net not in starts:
            raise ValueError(f"no phase net {net} to balance")
        if load > 0:
            lines.append(f"cbalance{net.lower()} {starts[net]} VSS {load:.4g}")
    lines.append(".ends release_dac")
    return "\n".join(lines) + "\n", summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("candidate", choices=sorted(FLOORPLANS))
    parser.add_argument("--pair", default="release_pair", help="cell of a unit's pair of stages")
    parser.add_argument("--summary", action="store_true", help="print the wire length and capacitance of every net")
    args = parser.parse_args(argv)
    text, summary = netlist(FLOORPLANS[args.candidate], args.pair)
    if args.summary:
        for net, length in summary.items():
            print(f"{net} {length:.0f} um {length * CAP_PER_UM * 1e15:.1f} fF")
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
