#!/usr/bin/env python3
"""DC linearity of the extracted release array at one corner and sample, run by signoff as a command bench.

Every operating point of the extracted array needs gmin stepping, and one point took 3 s. Two
things bring a sample to about 13 s. The deck reads the extracted netlist without its capacitors,
which carry no current in DC and only fill the matrix. And it sets codes 0, 1, 2, 4 and 8 on the
data lines, takes each bit's current from them, and builds codes 3 to 14 as sums. Code 15 is set as well, and its differential current must
equal its sum within SUM_LIMIT, or the sample fails.
"""

import sys

from extracted import Unreadable, environment, simulate, subcircuit
from linearity import CODES, currents, linearity

CELL = "release_array"
PORTS = ("DB3", "DB2", "DB1", "DB0", "PH1", "PH1B", "PH2", "PH2B", "PH3", "PH3B", "OUTP", "OUTN", "IREF", "VDD", "VSS")
BITS = 4
SET = (0, 1, 2, 4, 8, 15)
SUM_LIMIT = 0.01  # LSB
# first guesses for the bias, by the names that the extraction gives these nets
GUESSES = {"xmirror_pbias": 0.6, "xmirror_r1": 0.21, "vbn": 0.36, "vcas": 0.52}


def without_capacitors(text):
    """text with every capacitor line, and the lines that continue it, left out."""
    kept, dropping = [], False
    for line in text.splitlines():
        if line.startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        dropping = line[:1] in ("C", "c")
        if not dropping:
            kept.append(line)
    return "\n".join(kept) + "\n"


def nets(text):
    found = set()
    for line in text.splitlines():
        if line[:1] in ("R", "r", "X", "x"):
            found.update(word.lower() for word in line.split()[1:3])
    return found


def deck(header, netlist, vdd, known):
    # noopiter skips the direct Newton iterations, which never converge here, and goes straight to gmin
    # stepping: a sample took 22.5 s of one core instead of 34 s, with every current the same
    lines = [f"dc linearity of {CELL}", f".include {header}", f".include {netlist}", ".option klu noopiter",
             f"vdd VDD 0 {vdd}", "vss VSS 0 0", "iref VDD IREF 20u", "voutp OUTP 0 0.6", "voutn OUTN 0 0.6"]
    for group in (1, 2, 3):
        lines += [f"vph{group} PH{group} 0 {vdd}", f"vph{group}b PH{group}B 0 0"]
    lines += [f"vdb{bit} DB{bit} 0 {vdd}" for bit in range(BITS)]
    lines.append(f"xarr {' '.join(PORTS)} {CELL}")
    guesses = [f"v(xarr.{name})={value}" for name, value in GUESSES.items() if name in known]
    if guesses:
        lines.append(f".nodeset {' '.join(guesses)}")
    lines += [".control", "set num_threads=1"]
    for code in SET:
        for bit in range(BITS):
            # a unit steers into OUTP when its data line is low
            lines.append(f"alter vdb{bit} dc = {0 if code >> bit & 1 else vdd}")
        lines += ["op", f"let ip = -i(voutp) * 1e6", f"let in = -i(voutn) * 1e6",
                  f"echo ip_{code} = $&ip", f"echo in_{code} = $&in"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read(log):
    """{code: (ip, in)} of the codes set, each printed exactly once."""
    return currents(log, SET)


def table(measured):
    """Every code's currents as code 0 plus the steps of its bits, and the error of code 15's sum in LSB."""
    base = measured[0]
    steps = {bit: (measured[1 << bit][0] - base[0], measured[1 << bit][1] - base[1]) for bit in range(BITS)}
    built = {}
    for code in range(CODES):
        on = [bit for bit in range(BITS) if code >> bit & 1]
        built[code] = (base[0] + sum(steps[bit][0] for bit in on), base[1] + sum(steps[bit][1] for bit in on))
    difference = [built[code][0] - built[code][1] for code in range(CODES)]
    lsb = (difference[-1] - difference[0]) / (CODES - 1)
    if lsb <= 0:
        raise Unreadable("the differential current does not rise from code 0 to code 15")
    full = measured[CODES - 1]
    error = abs((full[0] - full[1]) - difference[-1]) / lsb
    return built, error


def figures(log):
    built, error = table(read(log))
    if error > SUM_LIMIT:
        raise Unreadable(f"code 15 differs from the sum of its bits by {error:.4f} LSB, more than {SUM_LIMIT}")
    found = linearity(built)
    found["sum_error_lsb"] = error
    return found


def main():
    try:
        header, netlist, folder, vdd = environment("array_dc")
        text = netlist.read_text()
        subcircuit(text, CELL)
        (folder / "dc_cells.spice").write_text(without_capacitors(text))
        result = figures(simulate(folder, "dc", deck(header, "dc_cells.spice", vdd, nets(text))))
    except (OSError, Unreadable) as error:
        print(f"array_dc: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
