import dataclasses
import numbers

from . import templates
from .primitives import SIZES, Size
from .blocks.bitwise_dac import BITS, BitwiseDac, released_on
from .primitives.centroid_array import CentroidArray
from .primitives.mirror import Mirror
from .primitives.release_array import PHASES, ReleaseArray
from .primitives.release_pair import ReleasePair
from .primitives.release_unit import ReleaseUnit
from .primitives.retiming_latch import RetimingLatch
from .primitives.switch_pair import SwitchPair
from .primitives.taps import GuardRing, TapRow
from .primitives.unit_source import UnitSource

KITS = ("sg13g2",)
UNIT_CURRENT = 20e-6
# the unit is simulated at 20 uA only; other currents scale its widths at the same overdrive
CURRENT_RANGE = (10e-6, 40e-6)


def scaled(size, factor):
    """size at factor times its width, over enough fingers to keep each finger at most 10 um."""
    w = size.w * factor
    return Size(round(w, 3), size.l, max(size.ng, -(-int(w * 1000) // 10000)))


class Library:
    """The primitives and blocks of one kit."""

    def __init__(self, kit):
        self.kit = kit
        self.sizes = SIZES

    def mos(self, kind, w, l, fingers=1, dummies=0):
        return templates.mos(kind, w, l, fingers, dummies)

    def switch_pair(self, dummies=0):
        return SwitchPair(self.sizes.switch, dummies)

    def unit_source(self, i=UNIT_CURRENT, dummies=2):
        if not isinstance(i, numbers.Real) or isinstance(i, bool):
            raise ValueError(f"i is a current in amperes, not {i!r}")
        if i <= 0:
            raise ValueError(f"i = {i} A: the unit sinks a current above zero")
        low, high = CURRENT_RANGE
        if not low <= i <= high:
            raise ValueError(f"i = {i * 1e6:g} uA is outside the {low * 1e6:g} uA to {high * 1e6:g} uA "
                             f"that the unit carries at its sized overdrive")
        factor = i / UNIT_CURRENT
        sizes = self.sizes
        if factor != 1:
            sizes = dataclasses.replace(sizes, source=scaled(sizes.source, factor),
                                        cascode=scaled(sizes.cascode, factor), switch=scaled(sizes.switch, factor))
        return UnitSource(sizes, dummies)

    def mirror(self, series=None, parallel=None, dummies=1):
        sizes = dataclasses.replace(self.sizes,
                                    reference_series=self.sizes.reference_series if series is None else series,
                                    reference_parallel=self.sizes.reference_parallel if parallel is None else parallel)
        return Mirror(sizes, dummies)

    def centroid_array(self, cell, weights=(8, 4, 2, 1)):
        return CentroidArray(cell, list(weights) if isinstance(weights, tuple) else weights, self.mirror())

    def retiming_latch(self, pairs):
        return RetimingLatch(pairs)

    def release_pair(self):
        return ReleasePair()

    def release_unit(self, dummies=1, name=None):
        return ReleaseUnit(self.sizes, dummies=dummies, name=name)

    def release_array(self, bits=4, phases=None):
        """The block's unit array, one unit cell for each bit, so that a bit's unit can be sized alone."""
        units = {bit: self.release_unit(name=f"release_unit_{bit}") for bit in reversed(range(bits))}
        return ReleaseArray(units, self.mirror(), phases=PHASES if phases is None else phases)

    def tap_row(self, width, kind="ptap"):
        return TapRow(width, kind)

    def guard_ring(self, cell, kind="ptap"):
        return GuardRing(cell, kind)

    def bitwise_dac(self, fs=400e6, groups=([3], [2], [1, 0]), phases=(0.25, 0.5, 0.75)):
        """The block on release_array, whose trees release each group's bits on the group's phase pin."""
        return BitwiseDac(self.release_array(BITS, released_on(groups)), fs=fs, groups=groups, phases=phases)

    def cells(self):
        """The cells that make gds builds and signoff checks, by name."""
        unit = self.unit_source()
        switch = self.switch_pair()
        return {"switch_pair": switch, "unit_source": unit, "mirror": self.mirror(), "centroid_array": self.centroid_array(unit),
                "unit_source_ptap_ring": self.guard_ring(unit, "ptap"), "switch_pair_ntap_ring": self.guard_ring(switch, "ntap"),
                "release_pair": self.release_pair(), "release_unit": self.release_unit(),
                "release_array": self.release_array(),
                "bitwise_dac": self.bitwise_dac()}
