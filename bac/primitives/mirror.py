import numbers

from . import SIZES, Primitive, device
from .unit_source import check_dummies


def check_count(name, value):
    if not isinstance(value, numbers.Integral) or isinstance(value, bool) or value < 1:
        raise ValueError(f"{name} must be a whole number of at least 1, not {value!r}")
    return value


class Mirror(Primitive):
    """Low-voltage cascode mirror from IREF, and the bias of the cascode gates.

    The reference branch repeats the unit stack (switch held on by VDD, cascode, source)
    with each device made of reference_series positions in series, each position
    reference_parallel unit devices side by side, so the branch keeps the unit's W/L and
    L. VBN is taken below the switch string, because IREF and VBN are two ports and LVS
    refuses two ports on one net. MB1 copies the reference current into the PMOS diode
    MP1, and MP2 mirrors it into the long NMOS diode MB2, whose drain is VCAS.
    """

    name = "mirror"
    ports = ("IREF", "VBN", "VCAS", "VDD", "VSS")

    def __init__(self, sizes=SIZES, dummies=1, name=None):
        self.series = check_count("reference_series", sizes.reference_series)
        self.parallel = check_count("reference_parallel", sizes.reference_parallel)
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
        """(prefix, size, gate, nets from top to bottom) of the three series strings."""
        n = self.series
        switch = ["IREF"] + [f"w{k}" for k in range(1, n)] + ["VBN"]
        cascode = ["VBN"] + [f"c{k}" for k in range(1, n)] + ["r1"]
        source = ["r1"] + [f"s{k}" for k in range(1, n)] + ["VSS"]
        return [("RW", self.switch, "VDD", switch), ("RC", self.cascode, "VCAS", cascode), ("RS", self.source, "VBN", source)]

    def devices(self):
        devices = []
        for prefix, size, gate, nets in self.strings():
            for k in range(self.series):
                devices.append(device(f"{prefix}{k + 1}", "nmos", size, nets[k], gate, nets[k + 1], "VSS", m=self.parallel))
        return devices + [
            device("MB1", "nmos", self.sink, "pbias", "VBN", "VSS", "VSS"),
            device("MP1", "pmos", self.pmos, "pbias", "pbias", "VDD", "VDD"),
            device("MP2", "pmos", self.pmos, "VCAS", "pbias", "VDD", "VDD"),
            device("MB2", "nmos", self.diode, "VCAS", "VCAS", "VSS", "VSS"),
        ]

    def draw(self, plan):
        switch, cascode, source = self.strings()

        def row(string, *extra):
            prefix, size, _, _ = string
            template = plan.mos("nmos", size.parallel(self.parallel), dummies=self.dummies)
            plan.row(*[(f"{prefix}{k + 1}", template) for k in range(self.series)], *extra)

        plan.tap_row("TAPB", "ptap")
        row(source)
        plan.tap_row("TAPM", "ptap")
        row(cascode, ("MB1", plan.mos("nmos", self.sink)))
        plan.tap_row("TAPT", "ptap")
        row(switch, ("MB2", plan.mos("nmos", self.diode)))
        pmos = plan.mos("pmos", self.pmos)
        plan.row(("MP1", pmos), ("MP2", pmos), well=True)
        plan.tap_row("TAPN", "ntap")
        plan.place()

        # strings, top to bottom: each position's source meets the next one's drain
        pins = {"VDD": ["MP1.S", "MP2.S", "TAPN.T"], "VBN": ["MB1.G"], "VCAS": ["MB2.D", "MB2.G", "MP2.D"],
                "VSS": ["TAPB.T", "TAPM.T", "TAPT.T", "MB1.S", "MB2.S"], "pbias": ["MB1.D", "MP1.D", "MP1.G", "MP2.G"]}
        for prefix, _, gate, nets in (switch, cascode, source):
            for k in range(self.series):
                name = f"{prefix}{k + 1}"
                pins.setdefault(nets[k], []).append(f"{name}.D")
                pins.setdefault(nets[k + 1], []).append(f"{name}.S")
                pins.setdefault(gate, []).append(f"{name}.G")
        for net, members in pins.items():
            plan.connect(net, *members)
        for port, pin in (("IREF", "RW1.D"), ("VBN", f"RW{self.series}.S"), ("VCAS", "MB2.D"), ("VDD", "TAPN.T"),
                          ("VSS", "TAPB.T")):
            plan.label(port, pin)
