import numbers

from ..cell import Cell

BITS = 4


def check_groups(groups):
    """Groups of bit numbers, MSB group first; every bit of the DAC exactly once."""
    if not isinstance(groups, (list, tuple)) or not groups:
        raise ValueError(f"groups is a list of lists of bit numbers, not {groups!r}")
    seen = []
    for group in groups:
        if not isinstance(group, (list, tuple)) or not group:
            raise ValueError(f"group {group!r} is not a list of bit numbers")
        for bit in group:
            if not isinstance(bit, numbers.Integral) or isinstance(bit, bool) or not 0 <= bit < BITS:
                raise ValueError(f"bit {bit!r} is not one of the DAC's bits 0 to {BITS - 1}")
            if bit in seen:
                raise ValueError(f"groups {groups!r} name bit {bit} twice")
            seen.append(bit)
    missing = sorted(set(range(BITS)) - set(seen))
    if missing:
        raise ValueError(f"groups {groups!r} miss bit {', '.join(map(str, missing))}")
    return [list(group) for group in groups]


def check_phases(phases, groups):
    if not isinstance(phases, (list, tuple)) or len(phases) != len(groups):
        raise ValueError(f"phases {phases!r} must give one phase for each of the {len(groups)} groups")
    for phase in phases:
        if not isinstance(phase, numbers.Real) or isinstance(phase, bool) or not 0 < phase < 1:
            raise ValueError(f"phase {phase!r} is not a fraction of the period inside (0, 1)")
    if any(later <= earlier for earlier, later in zip(phases, phases[1:])):
        raise ValueError(f"phases {list(phases)} do not increase from the MSB group to the LSB group")
    return list(phases)


def check_rate(fs):
    if not isinstance(fs, numbers.Real) or isinstance(fs, bool) or fs <= 0:
        raise ValueError(f"fs = {fs!r}: the sample rate is a frequency above zero")
    return float(fs)


class BitwiseDac(Cell):
    """The 4-bit NRZ current-steering DAC whose bit groups are released at their own phases.

    Each bit has its own retiming latch and driver, sized for its own number of switch
    pairs; the latch of every bit of group k is clocked by PH<k+1>.
    """

    def __init__(self, array, latches, fs=400e6, groups=([3], [2], [1, 0]), phases=(0.25, 0.5, 0.75), name="bitwise_dac"):
        self.groups = check_groups(groups)
        self.phases = check_phases(phases, self.groups)
        self.fs = check_rate(fs)
        self.array = array
        self.latches = latches
        self.name = name
        self.ports = ("OUTP", "OUTN", *(f"D{bit}" for bit in reversed(range(BITS))),
                      *(f"PH{k + 1}" for k in range(len(self.groups))), "IREF", "VDD", "VSS")

    def phase_of(self, bit):
        return next(k + 1 for k, group in enumerate(self.groups) if bit in group)

    def netlist(self):
        lines = [f"* {self.name}", f".subckt {self.name} {' '.join(self.ports)}",
                 f"XARRAY {' '.join(self.array.ports)} {self.array.name}"]
        for bit in reversed(range(BITS)):
            latch = self.latches[bit]
            lines.append(f"XL{bit} D{bit} PH{self.phase_of(bit)} GP{bit} GN{bit} VDD VSS {latch.name}")
        lines += [f".ends {self.name}", ""]
        cells = [self.array] + [self.latches[bit] for bit in reversed(range(BITS))]
        seen, texts = set(), []
        for cell in cells:
            if cell.name not in seen:
                seen.add(cell.name)
                texts.append(cell.netlist())
        return "\n".join(lines) + "".join(texts)
