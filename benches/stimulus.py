#!/usr/bin/env python3
"""Bit sources of a transient deck for a list of codes, one code a frame.

    python3 benches/stimulus.py 0 15 0 2 0 1 0
    python3 benches/stimulus.py --random 32 --seed 1
    python3 benches/stimulus.py --setup

Each bit changes tsetup ahead of its group's phase edge in the frame that sets it, and holds
until the same instant of the next frame. With --setup, bit 3 toggles in every frame at the
offsets of SETUP_PS ahead of PH1 and the other bits stay at 0.
"""

import argparse
import random
import sys

from transient import SETUP_PS

BITS = 4
PHASE = {3: "ts/4", 2: "ts/2", 1: "3*ts/4", 0: "3*ts/4"}


def codes_from(args):
    if args.random is not None:
        if args.codes:
            raise ValueError("give codes or --random, not both")
        if args.random < 2:
            raise ValueError("--random needs at least 2 frames")
        draw = random.Random(args.seed)
        return [0] + [draw.randrange(1 << BITS) for _ in range(args.random - 1)]
    if len(args.codes) < 2:
        raise ValueError("give at least 2 codes")
    for code in args.codes:
        if not 0 <= code < 1 << BITS:
            raise ValueError(f"code {code} is outside 0 to {(1 << BITS) - 1}")
    return args.codes


def source(bit, codes):
    """A pwl source for one bit, with a corner only where the bit changes."""
    points = ["0 0"] if not codes[0] >> bit & 1 else ["0 {vdd}"]
    for frame in range(1, len(codes)):
        before, after = codes[frame - 1] >> bit & 1, codes[frame] >> bit & 1
        if before != after:
            start = f"t0+{frame}*ts+{PHASE[bit]}-lead-tsetup"
            points += [f"{{{start}}} {'{vdd}' if before else '0'}", f"{{{start}+tedge}} {'{vdd}' if after else '0'}"]
    lines = [f"vd{bit} d{bit}_in 0 pwl({points[0]}"]
    for index in range(1, len(points), 4):
        lines.append("+ " + " ".join(points[index:index + 4]))
    lines[-1] += ")"
    return lines


def setup_lines():
    """Bit sources of the set-up sweep: frame k sets bit 3 to k % 2, SETUP_PS[k - 1] ahead of PH1.

    The bit's ramp starts where PH1's would, ahead of it, so their 50% points lie the offset apart."""
    points = ["0 0"]
    for frame, ahead in enumerate(SETUP_PS, start=1):
        start = f"t0+{frame}*ts+ts/4-lead-{ahead}p"
        old, new = ("{vdd}", "0") if frame % 2 == 0 else ("0", "{vdd}")
        points += [f"{{{start}}} {old}", f"{{{start}+tedge}} {new}"]
    lines = ["* bit 3 of the set-up sweep, written by benches/stimulus.py --setup", f"vd3 d3_in 0 pwl({points[0]}"]
    for index in range(1, len(points), 4):
        lines.append("+ " + " ".join(points[index:index + 4]))
    lines[-1] += ")"
    return lines + [f"vd{bit} d{bit}_in 0 0" for bit in (2, 1, 0)]


def deck_lines(codes, argv):
    lines = [f"* bits of codes {' '.join(map(str, codes))}, written by benches/stimulus.py {' '.join(argv)}"]
    for bit in reversed(range(BITS)):
        lines += source(bit, codes)
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="bit sources of a transient deck")
    parser.add_argument("codes", nargs="*", type=int)
    parser.add_argument("--random", type=int, help="frames of pseudo-random codes after a first frame of code 0")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--setup", action="store_true", help="the set-up sweep of bit 3 instead of codes")
    args = parser.parse_args(argv)
    if args.setup:
        if args.codes or args.random is not None:
            print("stimulus: give codes, --random or --setup, not two of them", file=sys.stderr)
            return 2
        print("\n".join(setup_lines()))
        return 0
    try:
        codes = codes_from(args)
    except ValueError as error:
        print(f"stimulus: {error}", file=sys.stderr)
        return 2
    print("\n".join(deck_lines(codes, argv)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
