#!/usr/bin/env python3
"""Output kick of the extracted release array at its phase edges, a signoff command bench.

One transient holds each code of the settle bench in turn. A code arrives with every phase high,
and all phases fall together LOAD later, as they idle in the block. QUIET after that, each group's
phase is raised for PULSE while its complement falls, one group after the other and GAP apart.
After each edge the differential output current is compared, up to the next edge, with the level
that the code held over the EDGE_BEFORE before its first release: the largest difference, the last
instant outside BAND, and the net charge. A kick still outside the band at the next edge gets its
whole window, a lower bound, and kick.notes says so. The level over the EDGE_BEFORE that ends each
code, less its held level, is the drift that the code's edges left.
"""

import bisect
import math
import sys

from extracted import Unreadable, environment, simulate, subcircuit

CELL = "release_array"
PORTS = ("DB3", "DB2", "DB1", "DB0", "PH1", "PH1B", "PH2", "PH2B", "PH3", "PH3B", "OUTP", "OUTN", "IREF", "VDD", "VSS")
CODES = (0, 8, 4, 3, 2, 1)
GROUPS = (1, 2, 3)
LOAD = 0.5e-9  # every phase high while the code arrives
# the output still drifts by up to 0.09 uA 1.5 ns after every phase falls at ss, and by 0.004 uA at most
# after 3 ns, so the held level is taken 3 ns after the fall
QUIET = 3.0e-9  # from the fall of every phase to the first release
PULSE = 0.5e-9
GAP = 0.7e-9  # from a group's falling edge to the next group's rising one, or to the next code
SEGMENT = LOAD + QUIET + len(GROUPS) * (PULSE + GAP)
EDGE = 30e-12
EDGE_BEFORE = 100e-12
BAND = 0.4  # uA, 1% of the 40 uA differential step of one unit
LOAD_OHM = 100
# at tt a 2 ps step moved no edge's kick by more than 0.19 uA on the extraction of commit 0823507, whose kicks
# reach 11 uA, and 0.06 uA on that of 8fd7296, nor a tail by more than 12 ps, in four times the time
STEP = "10p"


def moment(time):
    """A time of the timeline on a 1 fs grid, so that it matches the value that ngspice reads from the deck."""
    return round(time, 15)


def segments():
    """(code, start, first release) of every held code."""
    return [(code, moment(index * SEGMENT), moment(index * SEGMENT + LOAD + QUIET)) for index, code in enumerate(CODES)]


def stop():
    return moment(len(CODES) * SEGMENT)


def edges():
    """(time, code, group, sense, end of its window) of every measured phase edge."""
    found = []
    for code, start, release in segments():
        for index, group in enumerate(GROUPS):
            rise = release + index * (PULSE + GAP)
            found += [(moment(rise), code, group, "rise", moment(rise + PULSE)),
                      (moment(rise + PULSE), code, group, "fall", moment(rise + PULSE + GAP))]
    return found


def deck(header, netlist, vdd):
    lines = [f"output kick of {CELL}", f".include {header}", f".include {netlist}", ".option klu",
             f"vdd VDD 0 {vdd}", f"vdr VDR 0 {vdd}", "vss VSS 0 0", "iref VDD IREF 20u",
             "voutp LOADP 0 0.6", "voutn LOADN 0 0.6", f"rp OUTP LOADP {LOAD_OHM}", f"rn OUTN LOADN {LOAD_OHM}",
             "cp OUTP 0 200f", "cn OUTN 0 200f"]

    # phases and complements
    for group in GROUPS:
        high = [(0, vdd)]
        for code, start, release in segments():
            if start > 0:
                high += [(start, 0), (start + EDGE, vdd)]
            high += [(start + LOAD, vdd), (start + LOAD + EDGE, 0)]
            for time, _, which, sense, _ in edges():
                if which == group and start <= time < start + SEGMENT:
                    high += [(time, 0 if sense == "rise" else vdd), (time + EDGE, vdd if sense == "rise" else 0)]
        phase = " ".join(f"{time:.6g} {level}" for time, level in high)
        complement = " ".join(f"{time:.6g} {vdd - level:.6g}" for time, level in high)
        lines += [f"vph{group}_in PH{group}_in 0 pwl({phase})", f"xdph{group} PH{group}_in PH{group} VDR VSS clock_driver",
                  f"vph{group}b_in PH{group}B_in 0 pwl({complement})",
                  f"xdph{group}b PH{group}B_in PH{group}B VDR VSS clock_driver"]

    # data lines
    for bit in range(4):
        # a unit steers into OUTP when its data line is low
        levels = [(start, 0 if code >> bit & 1 else vdd) for code, start, _ in segments()]
        points = [(0, levels[0][1])]
        for (_, before), (start, after) in zip(levels, levels[1:]):
            points += [(start, before), (start + EDGE, after)]
        data = " ".join(f"{time:.6g} {level}" for time, level in points)
        lines += [f"vdb{bit}_in DB{bit}_in 0 pwl({data})", f"xddb{bit} DB{bit}_in DB{bit} VDR VSS clock_driver"]

    lines.append(f"xarr {' '.join(PORTS)} {CELL}")
    lines += [".control", "set num_threads=1", f"tran {STEP} {stop():.6g}", "wrdata kick.txt v(OUTP) v(OUTN)",
              ".endc", ".end", ""]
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


def covers(points, start, end):
    return points[0][0] <= start + 1e-15 and points[-1][0] >= end - 1e-15


def between(points, start, end, closed=False):
    """The points from start to before end, or to end itself if closed; their times rise."""
    first = bisect.bisect_left(points, start, key=lambda point: point[0])
    last = (bisect.bisect_right if closed else bisect.bisect_left)(points, end, key=lambda point: point[0])
    return points[first:last]


def held(points, release):
    """The differential current in uA before a code's first release, the value that its edges must return to."""
    before = [value for _, value in between(points, release - EDGE_BEFORE, release)]
    if len(before) < 2 or not covers(points, release - EDGE_BEFORE, release):
        raise Unreadable(f"the waveform does not cover the {EDGE_BEFORE * 1e12:.0f} ps before {release * 1e9:.2f} ns")
    return sum(before) / len(before)


def kick(points, level, time, end):
    """(largest difference from level in uA, tail in s, whether the tail is a lower bound, net charge in fC)
    after the edge at time."""
    after = between(points, time, end)
    if len(after) < 2 or not covers(points, time, end):
        raise Unreadable(f"the waveform does not cover the edge at {time * 1e9:.2f} ns and its window")
    largest = max(abs(value - level) for _, value in after)

    # net charge, on the samples as ngspice placed them, with the one at the window's end if there is one
    closed = between(points, time, end, closed=True)
    charge = sum((b - a) * (u + v - 2 * level) / 2 for (a, u), (b, v) in zip(closed, closed[1:])) * 1e9

    outside = [at for at, value in after if abs(value - level) > BAND]
    if not outside:
        return largest, 0.0, False, charge
    last = outside[-1]
    bound = last >= after[-1][0]
    return largest, (end if bound else last) - time, bound, charge


def edge_kicks(points):
    """(code, group, sense, time, peak, tail, bound, charge) of every edge, and {code: (held level, drift)}."""
    found, codes = [], {}
    for index, (code, _, release) in enumerate(segments()):
        level = held(points, release)
        for time, _, group, sense, end in [edge for edge in edges() if edge[1] == code]:
            found.append((code, group, sense, time, *kick(points, level, time, end)))

        # what the held level has moved by at the end of the code, where the next code arrives
        later = segments()[index + 1][1] if index + 1 < len(CODES) else stop()
        codes[code] = (level, held(points, later) - level)
    return found, codes


def figures(text):
    found, codes = edge_kicks(waveform(text))
    notes = []
    for code, (level, drift) in codes.items():
        for _, group, sense, time, largest, tail, bound, charge in [item for item in found if item[0] == code]:
            notes.append(f"code {code} PH{group} {sense} at {time * 1e9:.2f} ns: kick {largest:.2f} uA, "
                         f"charge {charge:+.3f} fC, outside {BAND} uA for {tail * 1e12:.0f} ps"
                         f"{' or more (still outside at the next edge)' if bound else ''}")
        notes.append(f"code {code} held {level:.3f} uA, {drift:+.3f} uA at the end of the code")
    result = {"kick_peak_ua": max(item[4] for item in found), "kick_tail_ps": max(item[5] for item in found) * 1e12,
              "kick_charge_fc": max(abs(item[7]) for item in found),
              "kick_drift_ua": max(abs(drift) for _, drift in codes.values())}
    return result, notes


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
    print("\n".join(notes), file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
