"""Device sizes: one transistor, the library's sizes of the primitives, and the split into fingers."""

import math
from dataclasses import dataclass

from .. import templates


@dataclass(frozen=True)
class Size:
    """One transistor: total width w and length l in um over ng fingers."""

    w: float
    l: float
    ng: int = 1

    def check(self, kind="nmos"):
        templates.check_mos(kind, self.w, self.l, self.ng)
        return self

    @property
    def drawn_w(self):
        """The total width that layout and netlist both use: ng fingers on the 5 nm grid."""
        return templates.finger_width(self.w, self.ng) * self.ng / 1000

    def parallel(self, count):
        """count copies side by side, as one device of count times the fingers."""
        return Size(self.w * count, self.l, self.ng * count)


@dataclass(frozen=True)
class Sizes:
    """Device sizes of the primitives, from the sizing study in doc/unit_sizing.rst."""

    source: Size = Size(18, 4.5, 2)
    cascode: Size = Size(20, 1, 2)
    switch: Size = Size(5, 0.13, 1)
    reference_series: int = 3
    reference_parallel: int = 3
    bias_sink: Size = Size(2.25, 4.5, 1)
    bias_pmos: Size = Size(2, 2, 1)
    bias_diode: Size = Size(1, 8, 1)


SIZES = Sizes()


def fingered(width, length, finger):
    """A device of width um over as few fingers as keep each at most finger um, both on the 1 nm grid."""
    for name, value in (("width", width), ("finger", finger)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ValueError(f"the {name} is a finite number of um, not {value!r}")
        if round(value * 1000) <= 0:
            raise ValueError(f"a {name} of {value} um is below the 1 nm grid")
    fingers = max(1, -(-round(width * 1000) // round(finger * 1000)))
    return Size(round(width, 3), length, fingers)
