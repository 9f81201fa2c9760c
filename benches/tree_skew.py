#!/usr/bin/env python3
"""Skew of each phase and data tree of the extracted release array, at every gate that the tree drives.

Run by signoff as a command bench: it writes a deck around $SIGNOFF_HEADER and $SIGNOFF_NETLIST in
$SIGNOFF_DIR, runs ngspice on it and prints, for every tree, the spread of the 50% crossings over
its gates (NET_skew_ps) and the latest crossing after the pin's (NET_delay_ps), then the worst
skew of the phase trees and of the data trees. Beside them it prints the spread of the extracted
resistance from each tree's pin to its gates (NET_resistance_spread_ohm), which does not depend on
where the extraction has lumped the net's capacitance.
"""

import re
import sys

import numpy

from extracted import Unreadable, environment, net, simulate, subcircuit

CELL = "release_array"
PORTS = ("DB3", "DB2", "DB1", "DB0", "PH1", "PH1B", "PH2", "PH2B", "PH3", "PH3B", "OUTP", "OUTN", "IREF", "VDD", "VSS")
PHASES = ("PH1", "PH1B", "PH2", "PH2B", "PH3", "PH3B")
DATA = ("DB3", "DB2", "DB1", "DB0")
EDGE = 30e-12
START = 0.5e-9  # first edge; each tree gets its own half nanosecond after it
SPACING = 0.5e-9
STOP_AFTER = 0.5e-9
STEP = "2p"  # the transient's largest step; every crossing is interpolated between two steps
MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)", re.I | re.M)





def gates(text, trees, cell=CELL):
    """{tree: gate nodes} of the MOS devices of cell whose gate lies on a tree; every tree must drive one."""
    found = {tree: [] for tree in trees}
    for words in subcircuit(text, cell):
        if words[0].lower().startswith("x") and len(words) > 5 and "mos" in words[5].lower():
            gate = words[2]
            if net(gate) in found and gate not in found[net(gate)]:
                found[net(gate)].append(gate)
    empty = [tree for tree, nodes in found.items() if not nodes]
    if empty:
        raise Unreadable(f"no gate on {', '.join(empty)}")
    return found


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


def spice_number(text):
    found = NUMBER.match(text)
    if not found:
        raise ValueError(f"{text} is not a number")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def resistances(text, tree, nodes, cell=CELL):
    """Resistance in ohm from the pin of tree to each of nodes, over the resistors between pieces of the net.

    The extraction lumps a net's capacitance on a few of its nodes, so the skew is read beside this
    figure, which depends on the drawn wire alone.
    """
    edges = []
    for words in subcircuit(text, cell):
        if words[0].lower().startswith("r") and len(words) > 3 and net(words[1]) == net(words[2]) == tree:
            try:
                edges.append((words[1], words[2], spice_number(words[3])))
            except ValueError:
                raise Unreadable(f"resistor line '{' '.join(words)}' has no value")
    names = sorted({end for edge in edges for end in edge[:2]} | {tree} | set(nodes))
    index = {name: number for number, name in enumerate(names)}
    matrix = numpy.zeros((len(names), len(names)))
    for a, b, ohms in edges:
        if ohms <= 0:
            raise Unreadable(f"a resistor of {ohms} ohm on {tree}")
        i, j = index[a], index[b]
        matrix[i, i] += 1 / ohms
        matrix[j, j] += 1 / ohms
        matrix[i, j] -= 1 / ohms
        matrix[j, i] -= 1 / ohms
    kept = [number for name, number in index.items() if name != tree]
    reduced = matrix[numpy.ix_(kept, kept)]
    if numpy.linalg.matrix_rank(reduced) < len(kept):
        raise Unreadable(f"a gate of {tree} has no resistor path to its pin")
    inverse = numpy.linalg.inv(reduced)
    place = {names[number]: row for row, number in enumerate(kept)}
    return [0.0 if node == tree else float(inverse[place[node], place[node]]) for node in nodes]


def edge_time(index):
    return START + index * SPACING


def rising(tree):
    return not tree.endswith("B")


def deck(header, netlist, found, vdd, cell=CELL):
    """The deck that drives every tree through the bench's clock driver, one tree every SPACING."""
    trees = list(found)
    lines = [f"tree skew of {cell}", f".include {header}", f".include {netlist}", ".option klu",
             f"vdd VDD 0 {vdd}", f"vdr VDR 0 {vdd}", "vss VSS 0 0", "iref VDD IREF 20u",
             "voutp OUTP 0 0.6", "voutn OUTN 0 0.6"]
    for port in PORTS:
        if port not in trees and port not in ("OUTP", "OUTN", "IREF", "VDD", "VSS"):
            raise Unreadable(f"port {port} has no tree")
    for index, tree in enumerate(trees):
        start, end = (0, vdd) if rising(tree) else (vdd, 0)
        lines += [f"v{tree}_in {tree}_in 0 pwl(0 {start} {edge_time(index)} {start} {edge_time(index) + EDGE} {end})",
                  f"xd{tree} {tree}_in {tree} VDR VSS clock_driver"]
    lines.append(f"xarr {' '.join(PORTS)} {cell}")
    sense = {True: "rise", False: "fall"}
    for index, tree in enumerate(trees):
        window = f"td={edge_time(index)}"
        direction = sense[rising(tree)]
        lines.append(f".meas tran pin_{tree.lower()} when v({tree})={vdd / 2} {direction}=1 {window}")
        for number, node in enumerate(found[tree]):
            # a gate on the port net itself has no name inside the subcircuit, so it is read at the pin
            probe = tree if node.upper() == tree else f"xarr.{node}"
            lines.append(f".meas tran at_{tree.lower()}_{number} when v({probe})={vdd / 2} {direction}=1 {window}")
    lines += [".control", "set num_threads=1", f"tran {STEP} {edge_time(len(trees) - 1) + STOP_AFTER}", ".endc", ".end", ""]
    return "\n".join(lines)


def figures(log, found):
    """Skew and delay of every tree in ps, and the worst skew of the phase trees and of the data trees."""
    values = {}
    for name, value in MEASURE.findall(log):
        values[name.lower()] = float(value)
    result = {}
    for tree, nodes in found.items():
        pin = f"pin_{tree.lower()}"
        names = [f"at_{tree.lower()}_{number}" for number in range(len(nodes))]
        missing = [name for name in [pin] + names if name not in values]
        if missing:
            raise Unreadable(f"no crossing for {', '.join(missing[:3])}{' and more' if len(missing) > 3 else ''}")
        times = [values[name] for name in names]
        result[f"{tree.lower()}_skew_ps"] = (max(times) - min(times)) * 1e12
        result[f"{tree.lower()}_delay_ps"] = (max(times) - values[pin]) * 1e12
    for label, group in (("phase", PHASES), ("data", DATA)):
        skews = [result[f"{tree.lower()}_skew_ps"] for tree in group if tree in found]
        if skews:
            result[f"{label}_skew_ps"] = max(skews)
    return result


def main():
    try:
        header, netlist, folder, vdd = environment("tree_skew")
        text = netlist.read_text()
        found = gates(text, PHASES + DATA)
        result = figures(simulate(folder, "skew", deck(header, netlist, found, vdd)), found)
        for tree in PHASES + DATA:
            spread = resistances(text, tree, found[tree])
            result[f"{tree.lower()}_resistance_spread_ohm"] = max(spread) - min(spread)
    except (OSError, Unreadable) as error:
        print(f"tree_skew: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
