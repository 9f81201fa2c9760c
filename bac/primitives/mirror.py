from . import SIZES, Primitive, device, tied_dummies
from .unit_source import check_dummies


class Mirror(Primitive):
    """Low-voltage cascode mirror from IREF, and the bias of the cascode gates.

    The reference branch is the unit stack (source, cascode and a switch held on by VDD)
    at reference_area times the unit's gate area with the unit's W/L. The source gates
    sit on VBN, which follows IREF through the gate filter MF, an NMOS held on by VDD
    that carries no DC current. MF keeps IREF and VBN two nets, because a subcircuit
    cannot give one net two ports. MB1 copies the reference current into the PMOS
    diode MP1, and MP2 mirrors it into the long NMOS diode MB2, whose drain is VCAS.
    """

    name = "mirror"
    ports = ("IREF", "VBN", "VCAS", "VDD", "VSS")

    def __init__(self, sizes=SIZES, dummies=1, name=None):
        area = sizes.reference_area
        self.source = sizes.source.scaled(area).check()
        self.cascode = sizes.cascode.scaled(area).check()
        self.switch = sizes.switch.scaled(area).check()
        self.filter = sizes.gate_filter.check()
        self.sink = sizes.bias_sink.check()
        self.pmos = sizes.bias_pmos.check("pmos")
        self.diode = sizes.bias_diode.check()
        self.dummies = check_dummies(dummies)
        if name:
            self.name = name

    def devices(self):
        devices = [
            device("MSR", "nmos", self.source, "sdr", "VBN", "VSS", "VSS"),
            device("MCR", "nmos", self.cascode, "csr", "VCAS", "sdr", "VSS"),
            device("MSW", "nmos", self.switch, "IREF", "VDD", "csr", "VSS"),
            device("MF", "nmos", self.filter, "IREF", "VDD", "VBN", "VSS"),
            device("MB1", "nmos", self.sink, "pbias", "VBN", "VSS", "VSS"),
            device("MP1", "pmos", self.pmos, "pbias", "pbias", "VDD", "VDD"),
            device("MP2", "pmos", self.pmos, "VCAS", "pbias", "VDD", "VDD"),
            device("MB2", "nmos", self.diode, "VCAS", "VCAS", "VSS", "VSS"),
        ]
        return devices + tied_dummies("MSRD", "nmos", self.source, self.dummies, "sdr", "VSS", "VSS")

    def draw(self, plan):
        plan.tap_row("TAPB", "ptap")
        plan.row(("MSR", plan.mos("nmos", self.source, tied=self.dummies)))
        plan.tap_row("TAPM", "ptap")
        plan.row(("MCR", plan.mos("nmos", self.cascode)), ("MB1", plan.mos("nmos", self.sink)))
        plan.tap_row("TAPT", "ptap")
        plan.row(("MSW", plan.mos("nmos", self.switch)), ("MF", plan.mos("nmos", self.filter)),
                 ("MB2", plan.mos("nmos", self.diode)))
        pmos = plan.mos("pmos", self.pmos)
        plan.row(("MP1", pmos), ("MP2", pmos), well=True)
        plan.tap_row("TAPN", "ntap")
        plan.place()

        plan.connect("sdr", "MSR.D", "MCR.S")
        plan.connect("csr", "MCR.D", "MSW.S")
        plan.connect("IREF", "MSW.D", "MF.D")
        plan.connect("VBN", "MSR.G", "MF.S", "MB1.G")
        plan.connect("pbias", "MB1.D", "MP1.D", "MP1.G", "MP2.G")
        plan.connect("VCAS", "MCR.G", "MB2.D", "MB2.G", "MP2.D")
        plan.connect("VDD", "MSW.G", "MF.G", "MP1.S", "MP2.S", "TAPN.T")
        plan.connect("VSS", "TAPB.T", "MSR.S", "TAPM.T", "MB1.S", "MB2.S", "TAPT.T")
        for port, pin in (("IREF", "MSW.D"), ("VBN", "MF.S"), ("VCAS", "MB2.D"), ("VDD", "TAPN.T"), ("VSS", "TAPB.T")):
            plan.label(port, pin)
