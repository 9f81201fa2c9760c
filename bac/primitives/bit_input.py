from . import Primitive, device, fingered

FINGER = 4.0  # um, the longest finger
LENGTH = 0.13


class BitInput(Primitive):
    """The input inverter of one bit: D from the quantizer to DB, the bit's data line over the array.

    NMOS n um and PMOS 2n um, each over fingers of at most FINGER um (Release path: n is the data
    line's load over 10 fF, one gate between the pin and the tree).
    """

    ports = ("D", "DB", "VDD", "VSS")

    def __init__(self, n, name=None):
        self.n = n
        self.nmos = fingered(n, LENGTH, FINGER).check("nmos")
        self.pmos = fingered(2 * n, LENGTH, FINGER).check("pmos")
        self.name = name or f"bit_input_{self.nmos.w:g}".replace(".", "p")

    def devices(self):
        return [device("MN", "nmos", self.nmos, "DB", "D", "VSS", "VSS"),
                device("MP", "pmos", self.pmos, "DB", "D", "VDD", "VDD")]

    def draw(self, plan):
        plan.tap_row("TAPB", "ptap")
        plan.row(("MN", plan.mos("nmos", self.nmos)))
        plan.row(("MP", plan.mos("pmos", self.pmos)), well=True, flip=True)
        plan.tap_row("TAPT", "ntap")
        plan.place()
        plan.bridge("VSS", "TAPB.T", "MN.S")
        plan.bridge("VDD", "MP.S", "TAPT.T")
        plan.bridge("D", "MN.G", "MP.G")
        plan.connect("DB", "MN.D", "MP.D")
        for port, pin in (("D", "MN.G"), ("DB", "MN.D"), ("VDD", "TAPT.T"), ("VSS", "TAPB.T")):
            plan.label(port, pin)
