from dataclasses import dataclass

from .. import templates
from ..tech import sg13g2 as tech
from . import Primitive, Size, device, fingered


@dataclass(frozen=True)
class ReleaseSizes:
    """Widths in um of the release stage beside one switch pair.

    The clocked inverters, data and clock devices alike, and the drivers are twice the width of the
    stage that attempt 2 of Release path chose (benches/release/stages.sp at s = 2), the stage that
    attempt 3 chose on the extracted array, with each device in one finger. The local inverter keeps
    its 2 um NMOS, and its PMOS is as wide as the data PMOS beside it, so that their gates on DB face
    each other for the Metal2 join.
    """

    local_n: float = 2.0
    local_p: float = 8.0
    data_n: float = 2.0
    data_p: float = 8.0
    clock_n: float = 4.0
    clock_p: float = 8.0
    driver_n: float = 2.0
    driver_p: float = 8.0
    length: float = 0.13
    finger: float = 8.0  # um, the longest finger; a wider device is split into fingers of at most this width
    keeper_n: Size = Size(0.15, 0.5)
    keeper_p: Size = Size(0.15, 0.5)


RELEASE_SIZES = ReleaseSizes()
SCALED = ("local_n", "local_p", "data_n", "data_p", "clock_n", "clock_p", "driver_n", "driver_p")


class ReleasePair(Primitive):
    """Two clocked inverters, one for each gate line, that release the data on the PH edge, each with a static driver.

    The clock devices sit at the stage outputs XP and XN, which a weak cross-coupled keeper holds
    while PH is low. GP follows D, the inverse of DB, so GP is high when DB is low.
    """

    ports = ("DB", "PH", "PHB", "GP", "GN", "VDD", "VSS")

    def __init__(self, sizes=RELEASE_SIZES, name="release_pair"):
        if not isinstance(sizes, ReleaseSizes):
            raise ValueError(f"sizes must be a ReleaseSizes, not {sizes!r}")
        self.name = name
        self.sizes = sizes
        self.size = {}
        if not isinstance(sizes.finger, (int, float)) or isinstance(sizes.finger, bool) or not sizes.finger > 0:
            raise ValueError(f"finger is the longest finger in um, not {sizes.finger!r}")
        for key in SCALED:
            width = getattr(sizes, key)
            if not isinstance(width, (int, float)) or isinstance(width, bool):
                raise ValueError(f"{key} is a width in um, not {width!r}")
            self.size[key] = fingered(width, sizes.length, sizes.finger).check("pmos" if key.endswith("_p") else "nmos")
        self.size["keeper_n"] = sizes.keeper_n.check("nmos")
        self.size["keeper_p"] = sizes.keeper_p.check("pmos")

    def rails(self):
        """(prefix, data input, output, lower stack node, upper stack node, gate line) of the two rails."""
        return [("P", "D", "XP", "dn_p", "up_p", "GP"), ("N", "DB", "XN", "dn_n", "up_n", "GN")]

    def devices(self):
        size = self.size
        found = [
            device("MLN", "nmos", size["local_n"], "D", "DB", "VSS", "VSS"),
            device("MLP", "pmos", size["local_p"], "D", "DB", "VDD", "VDD"),
        ]
        for (rail, data, node, low, high, gate), other in zip(self.rails(), ("XN", "XP")):
            found += [
                device(f"M{rail}DP", "pmos", size["data_p"], high, data, "VDD", "VDD"),
                device(f"M{rail}CP", "pmos", size["clock_p"], node, "PHB", high, "VDD"),
                device(f"M{rail}CN", "nmos", size["clock_n"], node, "PH", low, "VSS"),
                device(f"M{rail}DN", "nmos", size["data_n"], low, data, "VSS", "VSS"),
                device(f"M{rail}KP", "pmos", size["keeper_p"], node, other, "VDD", "VDD"),
                device(f"M{rail}KN", "nmos", size["keeper_n"], node, other, "VSS", "VSS"),
                device(f"M{rail}ON", "nmos", size["driver_n"], gate, node, "VSS", "VSS"),
                device(f"M{rail}OP", "pmos", size["driver_p"], gate, node, "VDD", "VDD"),
            ]
        return found

    def draw(self, plan):
        size = self.size
        nmos = {"L": size["local_n"], "D": size["data_n"], "C": size["clock_n"], "K": size["keeper_n"],
                "O": size["driver_n"]}
        pmos = {"L": size["local_p"], "D": size["data_p"], "C": size["clock_p"], "K": size["keeper_p"],
                "O": size["driver_p"]}

        # a single finger leaves one Metal3 track, so every column but the clocks has its gates bridged
        # and the nets that cannot get a track join a neighbour's strap on Metal2; the two keepers must not
        # abut, because their pSD edges would come closer than pSD.b
        order = ["NK", "PO", "NO", "PK", "PD", "PC", "NC", "ND", "L"]
        plan.tap_row("TAPB", "ptap")
        plan.row(*[(f"M{key}N", plan.mos("nmos", nmos[key[-1]])) for key in order])
        plan.row(*[(f"M{key}P", plan.mos("pmos", pmos[key[-1]])) for key in order], well=True, flip=True)
        plan.tap_row("TAPT", "ntap")
        plan.place()

        # supplies straight onto the tap straps, gates of one net across the rows
        gates = {"L": "DB", "PD": "D", "ND": "DB", "PK": "XN", "NK": "XP", "PO": "XP", "NO": "XN"}
        for key in order:
            if key[-1] != "C":
                plan.bridge("VSS", "TAPB.T", f"M{key}N.S")
                plan.bridge("VDD", f"M{key}P.S", "TAPT.T")
                plan.bridge(gates[key], f"M{key}N.G", f"M{key}P.G")

        # neighbours on Metal2
        for net, left, right in (("XP", "MNKP.G", "MPOP.G"), ("XN", "MNOP.G", "MPKP.G"), ("PH", "MPCN.G", "MNCN.G"),
                                 ("PHB", "MPCP.G", "MNCP.G"), ("DB", "MNDP.G", "MLP.G")):
            join(plan, net, left, right)

        # the stage outputs span both rows, so they take their tracks first
        for (rail, _, node, _, _, gate), other in zip(self.rails(), "NP"):
            plan.connect(node, f"M{rail}CN.D", f"M{rail}CP.D", f"M{rail}KN.D", f"M{rail}KP.D", f"M{other}KN.G",
                         f"M{other}KP.G")
            plan.connect(gate, f"M{rail}ON.D", f"M{rail}OP.D")
        for rail, _, _, low, high, _ in self.rails():
            plan.connect(low, f"M{rail}DN.D", f"M{rail}CN.S")
            plan.connect(high, f"M{rail}DP.D", f"M{rail}CP.S")
        plan.connect("D", "MLN.D", "MLP.D", "MPDN.G", "MPDP.G")
        for port, pin in (("DB", "MLN.G"), ("PH", "MPCN.G"), ("PHB", "MPCP.G"), ("GP", "MPON.D"), ("GN", "MNON.D"),
                          ("VDD", "TAPT.T"), ("VSS", "TAPB.T")):
            plan.label(port, pin)


def join(plan, net, left, right):
    """Metal2 across the gap between two straps side by side at one height."""
    a, b = plan.strap(left), plan.strap(right)
    box = (a[2], max(a[1], b[1]), b[0], min(a[3], b[3]))
    if box[3] - box[1] < tech.WIDTH["Metal2"] or box[0] > box[2]:
        raise ValueError(f"{plan.name}: {left} and {right} are not side by side")
    plan.design.append(templates.rect("Metal2", box, net))
