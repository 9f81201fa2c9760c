"""Netlist devices of a size: one transistor and the tied dummy fingers beside it."""

from ..cell import Device


def device(name, kind, size, d, g, s, b, m=1):
    return Device(name, kind, d, g, s, b, size.drawn_w, size.l, size.ng, m)


def tied_dummies(name, kind, size, count, drain, source, body):
    """The dummy fingers that mos(tied=count) adds on each side of size, gates on the source.

    With an odd finger count the right-hand dummy next to the device shares its drain.
    """
    if not count:
        return []
    finger = size.drawn_w / size.ng

    def dummies(suffix, number, d):
        return Device(f"{name}{suffix}", kind, d, source, source, body, round(finger * number, 6), size.l, number)

    left = [dummies("L", count, source)]
    if size.ng % 2 == 0:
        return left + [dummies("R", count, source)]
    return left + [dummies("R", 1, drain)] + ([dummies("RR", count - 1, source)] if count > 1 else [])
