from .. import templates
from ..cell import Device
from . import SIZES, Primitive, device
from .unit_source import check_dummies


class Mirror(Primitive):
    """Low-voltage cascode mirror from IREF, and the bias of the cascode gates.

    The reference branch repeats the unit stack (switch held on by VDD, cascode, source)
    with each device made of reference_series positions in series, each position
    reference_parallel unit devices side by side, so the branch keeps the unit's W/L and
    L. Each string is drawn as chains of reference_series gates on one diffusion, one
    chain for every finger of the parallel devices, so its inner nodes carry no metal.
    VBN is taken below the switch string, because IREF and VBN are two ports and LVS
    refuses two ports on one net. The VBN port and the gates it drives hang off the
    reference current's wire on a branch of their own, so no drop on that wire reaches
    them. MB1 copies the reference current into the PMOS diode
    MP1, and MP2 mirrors it into the long NMOS diode MB2, whose drain is VCAS.
    """

    name = "mirror"
    ports = ("IREF", "VBN", "VCAS", "VDD", "VSS")

    def __init__(self, sizes=SIZES, dummies=1, name=None):
        self.series = templates.check_whole("reference_series", sizes.reference_series, 1)
        self.parallel = templates.check_whole("reference_parallel", sizes.reference_parallel, 1)
        self.source = sizes.source.check()
        self.cascode = sizes.cascode.check()
        self.switch = sizes.switch.check()
        self.sink = sizes.bias_sink.check()
        self.pmos = sizes.bias_pmos.check("pmos")
        self.diode = sizes.bias_diode.check()
        self.dummies = check_dummies(dummies)
        if name:
            self.name = name

    def strings(self):
        """(name, size, gate, top net, inner node letter, bottom net) of the three strings."""
        return [("RW", self.switch, "VDD", "IREF", "w", "VBN"), ("RC", self.cascode, "VCAS", "VBN", "c", "r1"),
                ("RS", self.source, "VBN", "r1", "s", "VSS")]

    def chains(self, string):
        """The devices of one string: every chain is series devices of one finger, from the top net down.

        Device RS2_5 is the second position of chain 5, between nodes s1_5 and s2_5.
        """
        name, size, gate, top, letter, bottom = string
        chains = self.parallel * size.ng
        finger = size.drawn_w / size.ng
        devices = []
        for chain in range(1, chains + 1):
            nets = [top] + [f"{letter}{k}_{chain}" for k in range(1, self.series)] + [bottom]
            for k in range(self.series):
                devices.append(Device(f"{name}{k + 1}_{chain}", "nmos", nets[k], gate, nets[k + 1], "VSS",
                                      round(finger, 6), size.l, 1))
        return devices

    def devices(self):
        devices = [entry for string in self.strings() for entry in self.chains(string)]
        return devices + [
            device("MB1", "nmos", self.sink, "pbias", "VBN", "VSS", "VSS"),
            device("MP1", "pmos", self.pmos, "pbias", "pbias", "VDD", "VDD"),
            device("MP2", "pmos", self.pmos, "VCAS", "pbias", "VDD", "VDD"),
            device("MB2", "nmos", self.diode, "VCAS", "VCAS", "VSS", "VSS"),
        ]

    def draw(self, plan):
        stacks = {name: plan.stack("nmos", size.parallel(self.parallel), self.series, dummies=self.dummies)
                  for name, size, *_ in self.strings()}
        plan.tap_row("TAPB", "ptap")
        plan.row(("RS", stacks["RS"]))
        plan.tap_row("TAPM", "ptap")
        plan.row(("RC", stacks["RC"]), ("MB1", plan.mos("nmos", self.sink)))
        plan.tap_row("TAPT", "ptap")
        plan.row(("RW", stacks["RW"]), ("MB2", plan.mos("nmos", self.diode)))
        pmos = plan.mos("pmos", self.pmos)
        plan.row(("MP1", pmos), ("MP2", pmos), well=True)
        plan.tap_row("TAPN", "ntap")
        plan.place()

        # reference current: IREF, switch string, VBN, cascode string, r1, source string, VSS
        plan.connect("VBN", "RW.S", "RC.D", width=3)
        plan.connect("r1", "RC.S", "RS.D", width=3)
        plan.bridge("VSS", "TAPB.T", "RS.S")

        # VBN gates branch off the drain of the cascode string, so they carry no current
        plan.connect("VBN", "RC.D", "RS.G", "MB1.G")
        plan.connect("VCAS", "RC.G", "MB2.D", "MB2.G", "MP2.D")
        plan.connect("VDD", "RW.G", "MP1.S", "MP2.S", "TAPN.T")
        plan.connect("VSS", "TAPB.T", "TAPM.T", "TAPT.T", "MB1.S", "MB2.S")
        plan.connect("pbias", "MB1.D", "MP1.D", "MP1.G", "MP2.G")
        for port, pin in (("IREF", "RW.D"), ("VBN", "RS.G"), ("VCAS", "MB2.D"), ("VDD", "TAPN.T"), ("VSS", "TAPB.T")):
            plan.label(port, pin)
