#!/usr/bin/env python3
"""The clock lead: the mean of every ss and ff delay from phase pin to output of a timing run.

    python3 benches/lead.py build/signoff/bitwise_dac/spec/timing

reads ss/post.log and ff/post.log below that folder, as signoff leaves them.
"""

import re
import sys
from pathlib import Path

CORNERS = ("ss", "ff")
STEPS = 10  # group steps of the timing deck
DELAY = re.compile(r"^(msb|bit2|lsb)_delay_ps = (\S+)$", re.M)


class Unreadable(Exception):
    pass


def delays(text, where):
    found = []
    for group, value in DELAY.findall(text):
        try:
            found.append(float(value))
        except ValueError:
            raise Unreadable(f"{where}: {group}_delay_ps = {value} is not a number")
    if len(found) != STEPS:
        raise Unreadable(f"{where}: {len(found)} delays where the timing deck makes {STEPS}")
    return found


def lead(folder):
    values = []
    for corner in CORNERS:
        path = Path(folder) / corner / "post.log"
        try:
            text = path.read_text()
        except OSError as error:
            raise Unreadable(f"{path}: {error.strerror}")
        values += delays(text, path)
    return sum(values) / len(values), min(values), max(values)


def main(argv):
    if len(argv) != 2:
        print("usage: lead.py FOLDER_OF_THE_TIMING_RUNS", file=sys.stderr)
        return 2
    try:
        mean, least, greatest = lead(argv[1])
    except Unreadable as error:
        print(f"lead: {error}", file=sys.stderr)
        return 1
    print(f"lead_ps = {mean:.1f}")
    print(f"spread_ps = {greatest - least:.1f} ({least:.1f} to {greatest:.1f})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
