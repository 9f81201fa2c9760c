#!/usr/bin/env python3
"""Endpoint INL and DNL of a 4-bit DAC from the per-code currents that a linearity deck prints."""

import math
import os
import re
import sys
from pathlib import Path

from extracted import Unreadable

CODES = 16
LINE = re.compile(r"^(ip|in)_(\d+)\s*=\s*(\S+)\s*$", re.M)


def currents(text, codes=range(CODES)):
    """{code: (current into OUTP, current into OUTN)} in uA, every code of codes present exactly once."""
    found = {}
    for side, code, value in LINE.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise Unreadable(f"{side}_{code} = {value} is not a number")
        if not math.isfinite(number):
            raise Unreadable(f"{side}_{code} = {value} is not a finite current")
        key = (side, int(code))
        if key in found:
            raise Unreadable(f"{side}_{code} is printed twice")
        found[key] = number
    missing = [f"{side}_{code}" for code in codes for side in ("ip", "in") if (side, code) not in found]
    if missing:
        raise Unreadable(f"no value for {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}")
    return {code: (found["ip", code], found["in", code]) for code in codes}


def linearity(table):
    """inl_lsb, dnl_lsb of the differential current, and unit_ua, the bit 0 current into OUTP."""
    diff = [table[code][0] - table[code][1] for code in range(CODES)]
    lsb = (diff[-1] - diff[0]) / (CODES - 1)
    if lsb <= 0:
        raise Unreadable(f"the differential current does not rise from code 0 to code {CODES - 1}")
    inl = max(abs(diff[code] - diff[0] - code * lsb) / lsb for code in range(CODES))
    dnl = max(abs((diff[code] - diff[code - 1]) / lsb - 1) for code in range(1, CODES))
    unit = table[1][0] - table[0][0]
    return {"inl_lsb": inl, "dnl_lsb": dnl, "unit_ua": unit}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    try:
        figures = linearity(currents(log.read_text()))
    except (OSError, Unreadable) as error:
        print(f"linearity: {log}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
