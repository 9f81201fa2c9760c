#!/usr/bin/env python3
"""Output kick of the extracted release array at its phase edges with every bit held, a signoff command bench.

The bits hold code 10, so each phase serves units on both outputs. Every phase starts high, so the
operating point finds the stages transparent, and all fall together at SETTLE, as they idle in the
block. Then each group's phase rises for a pulse of PULSE and falls again while its complement does
the opposite, one group after the other. The outputs are loaded as in the block's benches (100
ohm to 0.6 V and 200 fF). After each edge the differential output current is compared with its
held value, the mean over the EDGE_BEFORE before the first release: kick_ua is the largest
difference after any edge, and kick_tail_ps the longest time from an edge to the last instant at
which the difference exceeds BAND, 1% of a one-unit step, before the next edge. A kick still outside the band at the next edge
gets its whole window, a lower bound, and kick.notes says so.
"""

import math
import sys

from extracted import Unreadable, environment, simulate, subcircuit

CELL = "release_array"
PORTS = ("DB3", "DB2", "DB1", "DB0", "PH1", "PH1B", "PH2", "PH2B", "PH3", "PH3B", "OUTP", "OUTN", "IREF", "VDD", "VSS")
CODE = 10
GROUPS = (1, 2, 3)
SETTLE = 0.3e-9  # every phase falls
START = 3.3e-9  # first release, after the kick of SETTLE has died away
PULSE = 0.5e-9
GAP = 1.5e-9  # from a group's falling edge to the next group's rising one
EDGE = 30e-12
EDGE_BEFORE = 100e-12
BAND = 0.4  # uA, 1% of the 40 uA differential step of one unit
LOAD_OHM = 100
STEP = "2p"


def edges():
    """(time, group, sense, end of its window) of every measured phase edge."""
    found = []
    for index, group in enumerate(GROUPS):
        rise = START + index * (PULSE + GAP)
        found += [(rise, group, "rise", rise + PULSE), (rise + PULSE, group, "fall", rise + PULSE + GAP)]
    return found


def deck(header, netlist, vdd):
    lines = [f"output kick of {CELL}", f".include {header}", f".include {netlist}", ".option klu",
             f"vdd VDD 0 {vdd}", f"vdr VDR 0 {vdd}", "vss VSS 0 0", "iref VDD IREF 20u",
             "voutp LOADP 0 0.6", "voutn LOADN 0 0.6", f"rp OUTP LOADP {LOAD_OHM}", f"rn OUTN LOADN {LOAD_OHM}",
             "cp OUTP 0 200f", "cn OUTN 0 200f"]
    for group in GROUPS:
        rise, fall = [time for time, which, _, _ in edges() if which == group]
        high = [(0, vdd), (SETTLE, vdd), (SETTLE + EDGE, 0), (rise, 0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0)]
        phase = " ".join(f"{time:.6g} {level}" for time, level in high)
        complement = " ".join(f"{time:.6g} {vdd - level:.6g}" for time, level in high)
        lines += [f"vph{group}_in PH{group}_in 0 pwl({phase})", f"xdph{group} PH{group}_in PH{group} VDR VSS clock_driver",
                  f"vph{group}b_in PH{group}B_in 0 pwl({complement})",
                  f"xdph{group}b PH{group}B_in PH{group}B VDR VSS clock_driver"]
    for bit in range(4):
        # a unit steers into OUTP when its data line is low
        level = 0 if CODE >> bit & 1 else vdd
        lines += [f"vdb{bit}_in DB{bit}_in 0 {level}", f"xddb{bit} DB{bit}_in DB{bit} VDR VSS clock_driver"]
    lines.append(f"xarr {' '.join(PORTS)} {CELL}")
    stop = edges()[-1][3]
    lines += [".control", "set num_threads=1", f"tran {STEP} {stop}", "wrdata kick.txt v(OUTP) v(OUTN)", ".endc",
              ".end", ""]
    return "\n".join(lines)


def waveform(text):
    """[(time, differential output current in uA)] from wrdata's columns: time, v(OUTP), time, v(OUTN)."""
    points = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise Unreadable(f"'{line.strip()}' is not a row of numbers")
        if not all(math.isfinite(value) for value in values):
            raise Unreadable(f"'{line.strip()}' holds a value that is not finite")
        if len(values) != 4:
            raise Unreadable(f"'{line.strip()}' has {len(values)} columns, not 4")
        time, outp, _, outn = values
        # current out of each load into its output; the array sinks it
        points.append((time, ((0.6 - outp) - (0.6 - outn)) / LOAD_OHM * 1e6))
    if len(points) < 2 or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise Unreadable("the waveform has too few points, or its time does not rise")
    return points


def held(points):
    """The differential current in uA before the first release, the value that every edge must return to."""
    before = [value for at, value in points if START - EDGE_BEFORE <= at < START]
    if len(before) < 2 or points[0][0] > START - EDGE_BEFORE + 1e-15:
        raise Unreadable(f"the waveform does not cover the {EDGE_BEFORE * 1e12:.0f} ps before {START * 1e9:.2f} ns")
    return sum(before) / len(before)


def kick(points, level, time, end):
    """(largest difference from level in uA, tail in s, whether the tail is a lower bound) after the edge at time."""
    after = [(at, value) for at, value in points if time <= at < end]
    if len(after) < 2 or points[-1][0] < end - 1e-15:
        raise Unreadable(f"the waveform does not cover the edge at {time * 1e9:.2f} ns and its window")
    largest = max(abs(value - level) for _, value in after)
    outside = [at for at, value in after if abs(value - level) > BAND]
    if not outside:
        return largest, 0.0, False
    last = outside[-1]
    bound = last >= after[-1][0]
    return largest, (end if bound else last) - time, bound


def figures(text):
    points = waveform(text)
    level = held(points)
    found, notes = {}, []
    kicks, tails = [], []
    for time, group, sense, end in edges():
        largest, tail, bound = kick(points, level, time, end)
        kicks.append(largest)
        tails.append(tail)
        notes.append(f"PH{group} {sense} at {time * 1e9:.2f} ns: kick {largest:.2f} uA, outside {BAND} uA for "
                     f"{tail * 1e12:.0f} ps{' or more (still outside at the next edge)' if bound else ''}")
    found["kick_ua"] = max(kicks)
    found["kick_tail_ps"] = max(tails) * 1e12
    return found, notes


def main():
    try:
        header, netlist, folder, vdd = environment("array_kick")
        subcircuit(netlist.read_text(), CELL)
        simulate(folder, "kick", deck(header, netlist, vdd))
        found, notes = figures((folder / "kick.txt").read_text())
    except (OSError, Unreadable) as error:
        print(f"array_kick: {error}", file=sys.stderr)
        return 1
    (folder / "kick.notes").write_text("\n".join(notes) + "\n")
    for name, value in found.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
