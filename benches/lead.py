#!/usr/bin/env python3
"""The clock lead and each group's data deadline from the extracted timing runs at tt, ss and ff.

    python3 benches/lead.py build/signoff/bitwise_dac/spec/timing [--ran-at PS] [--setup PS]

reads tt/post.log, ss/post.log and ff/post.log below that folder, as signoff leaves them. A change
of the lead moves every step's error from its target by the same amount, so the lead that centres
the errors over corners, groups and edges lies midway between the least and greatest error, and the
worst error left at that lead is half their spread. Each delay and error is reckoned from the
midpoint of the group's PH rise and PHB fall at the pins, so the lead is the midpoint of the least
and greatest delay, and with --ran-at, the lead that the runs used, it is also that lead plus the
midpoint of the errors, which the timing rows judge.

With --setup, the extracted set-up time at ss in ps, each group's data deadline is printed: the
latest time after the sampling edge at which its bit may arrive, which is its target phase less
the lead, the set-up time and MARGIN.
"""

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
STEPS = 14  # group steps of the timing deck, codes 0 15 0 2 0 1 2 1 0 8 0
TS = 2500.0  # ps, the sampling period at 400 MHz
TARGETS = {"msb": 0.25, "bit2": 0.5, "lsb": 0.75}  # target phase of each group, in periods
MARGIN = 50.0  # ps kept between a bit's arrival and its set-up time, for the quantizer's own spread
PAPER_MSB = 0.25  # the paper's premise: the MSB is fed back a quarter period after the sampling edge
# a group's name has no underscore, so msb_clock_error_ps is not an error of group msb_clock
DELAY = re.compile(r"^([^\W_]+)_delay_ps = (\S+)$", re.M)
ERROR = re.compile(r"^([^\W_]+)_error_ps = (\S+)$", re.M)


class Unreadable(Exception):
    pass


def delays(text, where, pattern=DELAY, kind="delay"):
    """[(group, value in ps)] of one corner's post.log, every step of the timing deck: the delays from the
    phase pins, or with pattern ERROR and kind 'error' the errors from the targets."""
    found = []
    for group, value in pattern.findall(text):
        if group not in TARGETS:
            raise Unreadable(f"{where}: {group}_{kind}_ps is not a group of the timing deck")
        try:
            number = float(value)
        except ValueError:
            raise Unreadable(f"{where}: {group}_{kind}_ps = {value} is not a number")
        if not math.isfinite(number):
            raise Unreadable(f"{where}: {group}_{kind}_ps = {value} is not a finite number")
        found.append((group, number))
    if len(found) != STEPS:
        raise Unreadable(f"{where}: {len(found)} {kind}s where the timing deck makes {STEPS}")
    return found


def read(folder, pattern=DELAY, kind="delay"):
    """{corner: [(group, delay in ps)]} of the timing runs below folder, or their errors (see delays)."""
    found = {}
    for corner in CORNERS:
        path = Path(folder) / corner / "post.log"
        try:
            text = path.read_text()
        except OSError as error:
            raise Unreadable(f"{path}: {error.strerror}")
        found[corner] = delays(text, path, pattern, kind)
    return found


def centred(ran_at, errors):
    """(lead, least error, greatest error) in ps: the lead that the runs used plus the midpoint of their errors."""
    if not math.isfinite(ran_at) or ran_at <= 0:
        raise ValueError(f"the runs' lead of {ran_at} ps is not a lead above zero")
    middle, least, greatest = lead(errors)
    return ran_at + middle, least, greatest


def lead(runs):
    """(lead, least delay, greatest delay) in ps: the lead is the midpoint of the extremes over every run."""
    values = [delay for steps in runs.values() for _, delay in steps]
    if not values:
        raise Unreadable("no delays to take a lead from")
    least, greatest = min(values), max(values)
    return (least + greatest) / 2, least, greatest


def deadlines(lead_ps, setup_ps, margin=MARGIN):
    """{group: latest arrival of its bit after the sampling edge in ps}."""
    if setup_ps < 0:
        raise ValueError(f"a set-up time of {setup_ps} ps is below zero")
    return {group: share * TS - lead_ps - setup_ps - margin for group, share in TARGETS.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="folder of the timing runs, with tt, ss and ff below it")
    parser.add_argument("--ran-at", type=float, help="the lead in ps that the runs used, to centre their errors")
    parser.add_argument("--setup", type=float, help="extracted set-up time at ss in ps, for the data deadlines")
    args = parser.parse_args(argv)
    try:
        runs = read(args.folder)
        middle, least, greatest = lead(runs)
        if args.ran_at is not None:
            errors = read(args.folder, ERROR, "error")
            middle, low, high = centred(args.ran_at, errors)
        found = deadlines(middle, args.setup) if args.setup is not None else {}
    except (Unreadable, ValueError) as error:
        print(f"lead: {error}", file=sys.stderr)
        return 1
    for corner, steps in runs.items():
        corner_delays = [delay for _, delay in steps]
        print(f"{corner}.delays_ps = {min(corner_delays):.1f} to {max(corner_delays):.1f}")
    print(f"spread_ps = {greatest - least:.1f} ({least:.1f} to {greatest:.1f} from the phase pins)")
    if args.ran_at is not None:
        print(f"errors_ps = {low:.1f} to {high:.1f} at the runs' lead of {args.ran_at:.1f} ps")
        print(f"lead_ps = {middle:.1f} (centres the errors)")
        print(f"worst_error_ps = {(high - low) / 2:.1f}")
    else:
        print(f"lead_ps = {middle:.1f} (midpoint of the delays)")
        print(f"worst_error_ps = {(greatest - least) / 2:.1f}")
    for group, deadline in found.items():
        print(f"{group}.deadline_ps = {deadline:.1f} (target {TARGETS[group] * TS:.0f} ps, lead {middle:.1f} ps, "
              f"set-up {args.setup:.1f} ps, margin {MARGIN:.0f} ps)")
    if found:
        print(f"msb.deadline_share = {found['msb'] / TS:.3f} of a period, where the paper feeds the MSB back at "
              f"{PAPER_MSB} of a period")
    return 0


if __name__ == "__main__":
    sys.exit(main())
