import numbers

from . import SIZES, Primitive, device, tied_dummies


def check_dummies(dummies):
    if not isinstance(dummies, numbers.Integral) or isinstance(dummies, bool) or dummies < 0:
        raise ValueError(f"dummies must be a whole number of at least 0, not {dummies!r}")
    return dummies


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

    def draw(self, plan):
        plan.tap_row("TAPB", "ptap")
        plan.row(("MS", plan.mos("nmos", self.source, tied=self.dummies)))
        plan.row(("MC", plan.mos("nmos", self.cascode)))
        switch = plan.mos("nmos", self.switch)
        plan.row(("SWP", switch), ("SWN", switch))
        plan.tap_row("TAPT", "ptap")
        plan.place()

        plan.connect("sd", "MS.D", "MC.S", width=3)
        plan.connect("cs", "MC.D", "SWP.S", "SWN.S", width=3)
        plan.bridge("VSS", "TAPB.T", "MS.S")
        plan.connect("VSS", "TAPB.T", "TAPT.T")
        for port, pin in (("OUTP", "SWP.D"), ("OUTN", "SWN.D"), ("GP", "SWP.G"), ("GN", "SWN.G"), ("VBN", "MS.G"),
                          ("VCAS", "MC.G"), ("VSS", "TAPB.T")):
            plan.label(port, pin)
