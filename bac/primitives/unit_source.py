from .. import templates
from ..cell import Device
from . import SIZES, Primitive, device, tied_dummies


def check_dummies(dummies):
    return templates.check_whole("dummies", dummies, 0)


class UnitSource(Primitive):
    """One DAC unit: NMOS current source, cascode and switch pair, with dummy source fingers tied to VSS.

    The internal nets keep their names for probes: sd is the drain of the source and
    cs the common source of the switch pair.
    """

    name = "unit_source"
    ports = ("OUTP", "OUTN", "GP", "GN", "VBN", "VCAS", "VSS")

    def __init__(self, sizes=SIZES, dummies=1, name=None):
        self.source = sizes.source.check()
        self.cascode = sizes.cascode.check()
        self.switch = sizes.switch.check()
        self.dummies = check_dummies(dummies)
        if name:
            self.name = name

    def devices(self):
        return [
            device("MS", "nmos", self.source, "sd", "VBN", "VSS", "VSS"),
            device("MC", "nmos", self.cascode, "cs", "VCAS", "sd", "VSS"),
            device("SWP", "nmos", self.switch, "OUTP", "GP", "cs", "VSS"),
            device("SWN", "nmos", self.switch, "OUTN", "GN", "cs", "VSS"),
        ] + tied_dummies("MSD", "nmos", self.source, self.dummies, "sd", "VSS", "VSS")

    def rows(self, plan):
        plan.tap_row("TAPB", "ptap")
        plan.row(("MS", plan.mos("nmos", self.source, tied=self.dummies)))
        plan.row(("MC", plan.mos("nmos", self.cascode)))
        switch = plan.mos("nmos", self.switch)
        plan.row(("SWP", switch), ("SWN", switch))
        plan.tap_row("TAPT", "ptap")
        plan.place()

    def draw(self, plan):
        self.rows(plan)
        plan.connect("sd", "MS.D", "MC.S", width=3)
        plan.connect("cs", "MC.D", "SWP.S", "SWN.S", width=3)
        plan.bridge("VSS", "TAPB.T", "MS.S")
        plan.connect("VSS", "TAPB.T", "TAPT.T")
        for port, pin in (("OUTP", "SWP.D"), ("OUTN", "SWN.D"), ("GP", "SWP.G"), ("GN", "SWN.G"), ("VBN", "MS.G"),
                          ("VCAS", "MC.G"), ("VSS", "TAPB.T")):
            plan.label(port, pin)


class DummyUnit(Primitive):
    """The devices of unit, drawn as in the unit, with every terminal on VSS.

    The straps of each device are joined by a Metal2 bar over its first S/D strip, and
    the devices are bridged to each other and to the tap rows on Metal1 and Metal2, so
    the cell has no Metal3 or Metal4 and array wiring can pass over it.
    """

    ports = ("VSS",)

    def __init__(self, unit, name=None):
        self.unit = unit
        self.name = name or f"{unit.name}_dummy"

    def devices(self):
        return [Device(entry.name, entry.kind, "VSS", "VSS", "VSS", "VSS", entry.w, entry.l, entry.ng, entry.m)
                for entry in self.unit.devices()]

    def draw(self, plan):
        self.unit.rows(plan)
        for name in ("MS", "MC", "SWP", "SWN"):
            source, gate = plan.strap(f"{name}.S"), plan.strap(f"{name}.G")
            left = source[0] + templates.CONT_ENCLOSURE + templates.CONT // 2 - templates.STRIP // 2
            plan.design.append(templates.rect("Metal2", (left, source[1], left + templates.STRIP, gate[3]), "VSS"))
        for lower, upper in (("TAPB.T", "MS.S"), ("MS.G", "MC.S"), ("MC.G", "SWP.S"), ("MC.G", "SWN.S"),
                             ("SWP.G", "TAPT.T"), ("SWN.G", "TAPT.T")):
            plan.bridge("VSS", lower, upper)
        plan.label("VSS", "TAPB.T")
