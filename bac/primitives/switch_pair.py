from . import SIZES, Primitive, device


class SwitchPair(Primitive):
    """Differential NMOS switch pair that steers the current of CS to OUTP or OUTN."""

    name = "switch_pair"
    ports = ("OUTP", "OUTN", "GP", "GN", "CS", "VSS")

    def __init__(self, switch=None, dummies=0, name=None):
        self.switch = (switch or SIZES.switch).check()
        self.dummies = dummies
        if name:
            self.name = name

    def devices(self):
        return [
            device("SWP", "nmos", self.switch, "OUTP", "GP", "CS", "VSS"),
            device("SWN", "nmos", self.switch, "OUTN", "GN", "CS", "VSS"),
        ]

    def draw(self, plan):
        switch = plan.mos("nmos", self.switch, self.dummies)
        plan.tap_row("TAP", "ptap")
        plan.row(("SWP", switch), ("SWN", switch))
        plan.place()
        plan.connect("CS", "SWP.S", "SWN.S")
        for port, pin in (("OUTP", "SWP.D"), ("OUTN", "SWN.D"), ("GP", "SWP.G"), ("GN", "SWN.G"), ("CS", "SWP.S"),
                          ("VSS", "TAP.T")):
            plan.label(port, pin)
