from dataclasses import dataclass

from .. import templates
from . import Primitive, Size, device, fingered

LOADS = (1, 2, 4, 8)
LONGEST_FINGER = 4.0  # um, keeps the widest cell near 100 um


@dataclass(frozen=True)
class LatchSizes:
    """Widths in um for one switch pair of load; every device but the keeper scales with the pairs."""

    data_n: float = 1.0
    data_p: float = 1.5
    clock_n: float = 3.0
    clock_p: float = 4.0
    stack_n: float = 8.0
    stack_p: float = 10.0
    driver_n: float = 8.0
    driver_p: float = 20.0
    length: float = 0.13
    keeper_n: Size = Size(0.15, 1.0)
    keeper_p: Size = Size(0.15, 1.0)


LATCH_SIZES = LatchSizes()


def check_pairs(pairs):
    return templates.check_whole("pairs", pairs, 1, max(LOADS))


def sized(width, length):
    return fingered(width, length, LONGEST_FINGER)


class RetimingLatch(Primitive):
    """Dual-rail C2MOS latch, transparent while PH is high, with a skewed driver on each rail.

    Each rail is a clocked inverter whose clock devices sit next to the output node x, a weak
    keeper fed back from the rail's gate line, and a driver with a strong pull-up. The rising
    PH edge reaches the node that must fall through the clocked NMOS at once, and the node that
    must rise only after the PHB inverter, so the switch gate that rises leads the one that
    falls and the two cross high.
    """

    ports = ("D", "PH", "GP", "GN", "VDD", "VSS")

    def __init__(self, pairs, name=None, sizes=LATCH_SIZES):
        self.pairs = check_pairs(pairs)
        self.name = name or f"retiming_latch_{pairs}"
        self.sizes = sizes
        scale = {key: sized(getattr(sizes, key) * pairs, sizes.length)
                 for key in ("data_n", "data_p", "clock_n", "clock_p", "stack_n", "stack_p", "driver_n", "driver_p")}
        for key, size in scale.items():
            size.check("pmos" if key.endswith("_p") else "nmos")
        self.size = scale
        self.keeper_n = sizes.keeper_n.check("nmos")
        self.keeper_p = sizes.keeper_p.check("pmos")

    def rails(self):
        """(prefix, data input, clocked node, stack nodes, gate line) of the two rails."""
        return [("P", "D", "xp", "ap", "bp", "GP"), ("N", "DB", "xn", "an", "bn", "GN")]

    def devices(self):
        size = self.size
        found = [
            device("MDN", "nmos", size["data_n"], "DB", "D", "VSS", "VSS"),
            device("MDP", "pmos", size["data_p"], "DB", "D", "VDD", "VDD"),
            device("MCN", "nmos", size["clock_n"], "PHB", "PH", "VSS", "VSS"),
            device("MCP", "pmos", size["clock_p"], "PHB", "PH", "VDD", "VDD"),
        ]
        for rail, data, node, low, high, gate in self.rails():
            found += [
                device(f"M{rail}SN", "nmos", size["stack_n"], low, data, "VSS", "VSS"),
                device(f"M{rail}CN", "nmos", size["stack_n"], node, "PH", low, "VSS"),
                device(f"M{rail}SP", "pmos", size["stack_p"], high, data, "VDD", "VDD"),
                device(f"M{rail}CP", "pmos", size["stack_p"], node, "PHB", high, "VDD"),
                device(f"M{rail}KN", "nmos", self.keeper_n, node, gate, "VSS", "VSS"),
                device(f"M{rail}KP", "pmos", self.keeper_p, node, gate, "VDD", "VDD"),
                device(f"M{rail}ON", "nmos", size["driver_n"], gate, node, "VSS", "VSS"),
                device(f"M{rail}OP", "pmos", size["driver_p"], gate, node, "VDD", "VDD"),
            ]
        return found

    def draw(self, plan):
        size = self.size
        nmos = {"MDN": size["data_n"], "MCN": size["clock_n"]}
        pmos = {"MDP": size["data_p"], "MCP": size["clock_p"]}
        for rail in "PN":
            nmos.update({f"M{rail}SN": size["stack_n"], f"M{rail}CN": size["stack_n"], f"M{rail}KN": self.keeper_n,
                         f"M{rail}ON": size["driver_n"]})
            pmos.update({f"M{rail}SP": size["stack_p"], f"M{rail}CP": size["stack_p"], f"M{rail}KP": self.keeper_p,
                         f"M{rail}OP": size["driver_p"]})

        # the P rail mirrors the N rail about the shared inverters
        order = ["PO", "PK", "PC", "PS", "D", "C", "NS", "NC", "NK", "NO"]
        plan.tap_row("TAPB", "ptap")
        plan.row(*[(f"M{key}N", plan.mos("nmos", nmos[f"M{key}N"])) for key in order])
        plan.row(*[(f"M{key}P", plan.mos("pmos", pmos[f"M{key}P"])) for key in order], well=True, flip=True)
        plan.tap_row("TAPT", "ntap")
        plan.place()

        # supplies straight onto the tap straps
        for key in order:
            if key[1:] != "C":
                plan.bridge("VSS", "TAPB.T", f"M{key}N.S")
                plan.bridge("VDD", f"M{key}P.S", "TAPT.T")

        plan.connect("D", "MDN.G", "MDP.G", "MPSN.G", "MPSP.G")
        plan.connect("DB", "MDN.D", "MDP.D", "MNSN.G", "MNSP.G")
        plan.connect("PH", "MCN.G", "MCP.G", "MPCN.G", "MNCN.G")
        plan.connect("PHB", "MCN.D", "MCP.D", "MPCP.G", "MNCP.G")
        for rail, _, node, low, high, gate in self.rails():
            plan.connect(low, f"M{rail}SN.D", f"M{rail}CN.S")
            plan.connect(high, f"M{rail}SP.D", f"M{rail}CP.S")
            plan.connect(node, f"M{rail}CN.D", f"M{rail}CP.D", f"M{rail}ON.G", f"M{rail}OP.G", width=2)
            plan.connect(node, f"M{rail}CN.D", f"M{rail}KN.D", f"M{rail}KP.D")
            plan.connect(gate, f"M{rail}ON.D", f"M{rail}OP.D", width=3)
            plan.connect(gate, f"M{rail}ON.D", f"M{rail}KN.G", f"M{rail}KP.G")
        for port, pin in (("D", "MDN.G"), ("PH", "MCN.G"), ("GP", "MPON.D"), ("GN", "MNON.D"), ("VDD", "TAPT.T"),
                          ("VSS", "TAPB.T")):
            plan.label(port, pin)
