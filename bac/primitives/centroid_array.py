import klayout.db as kdb
import numpy as np
from laygo2.object.database import Design
from laygo2.object.grid import OneDimGrid, PlacementGrid
from laygo2.object.template import NativeInstanceTemplate

from .. import centroid, templates
from ..templates import adopt, region
from ..cell import Cell
from ..tech import sg13g2 as tech
from ..tech.sg13g2 import rule, snap
from . import HALF_VIA, SHORTEST, SPACE, VIA_END, WIRE, taps
from .taps import RING
from .mirror import Mirror
from .unit_source import DummyUnit, UnitSource

PITCH = tech.PITCH["Metal3"]  # Metal3 and Metal4 alike
ENCLOSED = HALF_VIA + rule("Vn.c")  # via centre to the edge of the strap under it
CLEAR = 1000  # between the unit field, the spines, the channels, the ring and the mirror
PIN = 1000  # length of the port pins above the ring
SHIELDS = ("SHIELD_P", "SHIELD_N", "SHIELD_B")  # VSS wires beside the outputs, and between the gates and the bias


def box(x0, y0, x1, y1):
    return kdb.Region(kdb.Box(x0, y0, x1, y1))


def first(candidates, test):
    return next((candidate for candidate in candidates if test(candidate)), None)


def column(x, y0, y1):
    """A vertical Metal3 wire around x over vias at y0 and y1, lengthened to the minimum area."""
    low, high = min(y0, y1) - VIA_END, max(y0, y1) + VIA_END
    if high - low < SHORTEST:
        grow = -(-(SHORTEST - (high - low)) // (2 * tech.GRID)) * tech.GRID
        low, high = low - grow, high + grow
    return (x - WIRE // 2, low, x + WIRE // 2, high)


def via(x, y):
    return (x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA)


def stack(design, x, y, top, net):
    """Via2 on a Metal2 strap at (x, y), a Metal3 wire up to top and a Via3 onto the wire there."""
    design.append(templates.rect("Via2", via(x, y), net))
    design.append(templates.rect("Metal3", column(x, y, top), net))
    design.append(templates.rect("Via3", via(x, top), net))


def place_slots(design, pitch, cells):
    """Place each (instance name, Built, column, row) of cells on a grid of pitch, one template a cell."""
    width, height = pitch
    grid = PlacementGrid(name="units", vgrid=OneDimGrid(name="x", scope=[0, width], elements=[0]),
                         hgrid=OneDimGrid(name="y", scope=[0, height], elements=[0]))
    made = {}
    for name, built, column, row in cells:
        if built.cell.name not in made:
            made[built.cell.name] = NativeInstanceTemplate(libname=tech.NAME, cellname=built.cell.name,
                                                           bbox=np.array([[0, 0], list(built.size)]))
        design.place(made[built.cell.name].generate(name=name), grid, [column, row])


class Mirrored:
    """A built mirror placed centred below a field of width, CLEAR under the ring's bottom edge."""

    def __init__(self, design, mirror, width, ring_bottom):
        self.mirror = mirror
        self.size = mirror.size
        self.x = snap((width - mirror.size[0]) / 2)
        self.y = ring_bottom - CLEAR - mirror.size[1]
        template = NativeInstanceTemplate(libname=tech.NAME, cellname=mirror.cell.name,
                                          bbox=np.array([[0, 0], list(mirror.size)]))
        inst = template.generate(name="XMIRROR")
        inst.xy = np.array([self.x, self.y])
        design.append(inst)

    def at(self, pin):
        strap = self.mirror.strap(pin)
        return (strap[0] + self.x, strap[1] + self.y, strap[2] + self.x, strap[3] + self.y)

    def supplies(self, design, stripe, vdd_pin=True):
        """VSS straps at both sides, from the mirror's ptap rows across the ring up to stripe, and its pins.

        Without vdd_pin the array gives VDD a pin of its own elsewhere.
        """
        x, width = self.x, self.size[0]
        for pin in ("TAPB.T", "TAPM.T", "TAPT.T"):
            strap = self.at(pin)
            design.append(templates.rect("Metal2", (x - 2 * CLEAR, strap[1], strap[0] + CLEAR, strap[3]), "VSS"))
            design.append(templates.rect("Metal2", (strap[2] - CLEAR, strap[1], x + width + 2 * CLEAR, strap[3]), "VSS"))
        bottom = self.at("TAPB.T")[1]
        design.append(templates.rect("Metal2", (x - 2 * CLEAR, bottom, x - CLEAR, stripe), "VSS"))
        design.append(templates.rect("Metal2", (x + width + CLEAR, bottom, x + width + 2 * CLEAR, stripe), "VSS"))
        design.append(templates.pin("IREF", "Metal2", self.at("RW.D")))
        if vdd_pin:
            design.append(templates.pin("VDD", "Metal2", self.at("TAPN.T")))


class Built:
    """One cell's floorplan and layout, and the metal that array wiring must keep clear of."""

    def __init__(self, cell):
        self.cell = cell
        self.plan = cell.floorplan()
        self.layout = self.plan.build()
        self.size = self.plan.size
        top = self.layout.cell(cell.name)
        self.metal3 = region(self.layout, top, "Metal3")
        self.metal4 = region(self.layout, top, "Metal4")
        pitch = tech.PITCH["Metal3"]
        self.vss = [(m * pitch, low, high) for m, wires in sorted(self.plan.m3.items())
                    for low, high, net in wires if net == "VSS"]

    def strap(self, pin):
        return self.plan.strap(pin)


class CentroidArray(Cell):
    """Common-centroid array of unit cells in one ring of dummy units, inside a p+ guard ring, biased by mirror.

    Each unit row has horizontal Metal4 tracks for VBN, VCAS, OUTP, OUTN and the gate nets of
    the groups in that row, with Metal3 stubs down to the unit's straps. The tracks end on
    vertical Metal3 spines on both sides of the field, which meet Metal4 buses above the field
    (outputs and gates, taken to the port pins at its centre) and below it (VBN and VCAS, fed
    from the mirror below the ring).

    OUTP and OUTN run side by side between two VSS shields on every layer, and a third shield
    keeps the gate spines off the VBN spine. Without them a gate track next to OUTN coupled
    about 300 fF into that output alone.
    """

    def __init__(self, unit, weights, mirror, name="centroid_array"):
        if not isinstance(unit, UnitSource):
            raise ValueError(f"the array's unit must be a UnitSource, not {type(unit).__name__}")
        if not isinstance(mirror, Mirror):
            raise ValueError(f"the array's mirror must be a Mirror, not {type(mirror).__name__}")
        self.weights = centroid.check_weights(weights)
        self.core = centroid.plan(self.weights)
        self.unit = unit
        self.mirror = mirror
        self.dummy = DummyUnit(unit)
        self.name = name
        self.bits = len(self.weights)
        self.ports = (*self.switch_nets(), "IREF", "VDD", "VSS")

    def bit(self, group):
        return self.bits - 1 - group

    @property
    def side(self):
        return len(self.core) + 2

    def slots(self):
        """{(row, column): group} of the whole field, rows counted from the bottom, DUMMY on the dummy slots."""
        found = {(row, column): centroid.DUMMY for row in range(self.side) for column in range(self.side)}
        for index, line in enumerate(self.core):
            for column, group in enumerate(line):
                found[(len(self.core) - index, column + 1)] = group
        return found

    # netlist

    def netlist(self):
        lines = [f"* {self.name}", f".subckt {self.name} {' '.join(self.ports)}"]
        for (row, column), group in sorted(self.slots().items()):
            if group == centroid.DUMMY:
                lines.append(f"XD{row}_{column} VSS {self.dummy.name}")
                continue
            bit = self.bit(group)
            nets = {"GP": f"GP{bit}", "GN": f"GN{bit}"}
            lines.append(f"XU{row}_{column} {' '.join(nets.get(port, port) for port in self.unit.ports)} {self.unit.name}")
        lines.append(f"XMIRROR {' '.join(self.mirror.ports)} {self.mirror.name}")
        lines += [f".ends {self.name}", ""]
        return "\n".join(lines) + "\n".join((self.unit.netlist(), self.dummy.netlist(), self.mirror.netlist()))

    # layout

    def layout(self):
        unit, dummy, mirror = Built(self.unit), Built(self.dummy), Built(self.mirror)
        if dummy.size != unit.size:
            raise ValueError(f"{self.dummy.name} is {dummy.size} nm, not the {unit.size} nm of {self.unit.name}")
        layout = kdb.Layout()
        layout.dbu = tech.DBU
        for built in (unit, dummy, mirror):
            adopt(layout, built.layout, built.cell.name)

        self.design = Design(name=self.name, libname=tech.NAME)
        self.pitch = unit.size
        self.place_units(unit, dummy)
        self.plan_tracks(unit)
        self.route_units(unit)
        self.route_spines()
        self.tap_stripes(unit)
        self.place_mirror(mirror)
        self.draw_ring()
        return templates.export_alone(self.design, layout, self.name)

    def add(self, layer, shape, net=None):
        self.design.append(templates.rect(layer, shape, net))

    def place_units(self, unit, dummy):
        cells = []
        for (row, column), group in sorted(self.slots().items()):
            dummy_slot = group == centroid.DUMMY
            cells.append((f"{'XD' if dummy_slot else 'XU'}{row}_{column}", dummy if dummy_slot else unit, column, row))
        place_slots(self.design, self.pitch, cells)

    def positions(self):
        """{(row, column): (x, y)} of the lower left corner of each slot, in nm."""
        width, height = self.pitch
        return {slot: (slot[1] * width, slot[0] * height) for slot in self.slots()}

    def plan_tracks(self, unit):
        """The track heights inside a unit row, and the stub columns that reach them."""
        drain, gate = unit.strap("SWP.D"), unit.strap("SWP.G")
        low_drain = (drain[1] + drain[3]) // 2
        self.drain_y, self.gate_y = low_drain, (gate[1] + gate[3]) // 2
        self.track = {"VBN": sum(unit.strap("MS.G")[1::2]) // 2, "VCAS": sum(unit.strap("MC.G")[1::2]) // 2,
                      "OUTP": low_drain + PITCH // 2, "OUTN": low_drain - PITCH // 2}
        self.track["SHIELD_P"], self.track["SHIELD_N"] = self.track["OUTP"] + PITCH, self.track["OUTN"] - PITCH
        for group in range(self.bits):
            bit = self.bit(group)
            self.track[f"GP{bit}"] = self.track["SHIELD_N"] - PITCH * (1 + 2 * group)
            self.track[f"GN{bit}"] = self.track["SHIELD_N"] - PITCH * (2 + 2 * group)
        width = self.pitch[0]
        for net, y in self.track.items():
            if not (unit.metal4 & box(0, y - WIRE // 2 - SPACE, width, y + WIRE // 2 + SPACE)).is_empty():
                raise ValueError(f"{self.unit.name} leaves no room for the Metal4 track of {net} at y = {y} nm")

        # outputs and gates: one column each, mirrored between the two switches
        positive, negative = unit.strap("SWP.D"), unit.strap("SWN.D")
        lowest = min(self.track[f"GN{self.bit(group)}"] for group in range(self.bits))

        def switch_columns(offset):
            found = {"OUTP": positive[0] + ENCLOSED + offset, "OUTN": negative[2] - ENCLOSED - offset}
            found["GP"], found["GN"] = found["OUTP"] + PITCH, found["OUTN"] - PITCH
            return found

        def fits(offset):
            found = switch_columns(offset)
            return (found["GP"] <= positive[2] - ENCLOSED and found["GN"] >= negative[0] + ENCLOSED
                    and self.clear(unit.metal3, self.switch_stubs(found, lowest)))

        offset = first(range(0, positive[2] - positive[0], tech.GRID), fits)
        if offset is None:
            raise ValueError(f"no room for the output and gate stubs over the switches of {self.unit.name}")
        self.columns = switch_columns(offset)
        blocked = unit.metal3 + kdb.Region([kdb.Box(*stub) for stub in self.switch_stubs(self.columns, lowest)])

        # bias: a via stack on the cascode gate strap, and one at each end of the source gate strap
        cascode = unit.strap("MC.G")
        middle = (cascode[0] + cascode[2]) // 2
        candidates = [middle + sign * step for step in range(0, (cascode[2] - cascode[0]) // 2, tech.GRID) for sign in (-1, 1)]
        self.columns["VCAS"] = first(candidates, lambda x: cascode[0] + ENCLOSED <= x <= cascode[2] - ENCLOSED
                                     and self.clear(blocked, [column(x, self.track["VCAS"], self.track["VCAS"])]))
        source = unit.strap("MS.G")
        self.columns["VBN"] = first([(source[0] + ENCLOSED + step, source[2] - ENCLOSED - step)
                                     for step in range(0, (source[2] - source[0]) // 2, tech.GRID)],
                                    lambda pair: self.clear(blocked, [column(x, self.track["VBN"], self.track["VBN"])
                                                                      for x in pair]))
        if self.columns["VCAS"] is None or self.columns["VBN"] is None:
            raise ValueError(f"no room for the VBN and VCAS vias on {self.unit.name}")

    def switch_stubs(self, columns, lowest):
        return [column(columns["OUTP"], self.drain_y, self.track["OUTP"]),
                column(columns["OUTN"], self.drain_y, self.track["OUTN"]),
                column(columns["GP"], self.gate_y, lowest), column(columns["GN"], self.gate_y, lowest)]

    @staticmethod
    def clear(blocked, shapes):
        keep_out = blocked.sized(SPACE)
        return all((keep_out & box(*shape)).is_empty() for shape in shapes)

    def rows(self):
        """{row: sorted groups} of the rows that hold units."""
        found = {}
        for (row, _), group in self.slots().items():
            if group != centroid.DUMMY:
                found.setdefault(row, set()).add(group)
        return {row: sorted(groups) for row, groups in sorted(found.items())}

    def row_nets(self, groups):
        nets = ["VBN", "VCAS", "SHIELD_P", "OUTP", "OUTN", "SHIELD_N"]
        for group in groups:
            nets += [f"GP{self.bit(group)}", f"GN{self.bit(group)}"]
        return nets

    def route_units(self, unit):
        positions = self.positions()
        for slot, group in sorted(self.slots().items()):
            if group == centroid.DUMMY:
                continue
            x, y = positions[slot]
            bit = self.bit(group)
            stubs = [("OUTP", self.columns["OUTP"], self.drain_y, self.track["OUTP"]),
                     ("OUTN", self.columns["OUTN"], self.drain_y, self.track["OUTN"]),
                     (f"GP{bit}", self.columns["GP"], self.gate_y, self.track[f"GP{bit}"]),
                     (f"GN{bit}", self.columns["GN"], self.gate_y, self.track[f"GN{bit}"]),
                     ("VCAS", self.columns["VCAS"], self.track["VCAS"], self.track["VCAS"])]
            stubs += [("VBN", column_x, self.track["VBN"], self.track["VBN"]) for column_x in self.columns["VBN"]]
            for net, column_x, start, end in stubs:
                self.stack(x + column_x, y + start, y + end, net)
            for shield in ("SHIELD_P", "SHIELD_N"):
                for spine, low, high in unit.vss:
                    if low + VIA_END <= self.track[shield] <= high - VIA_END:
                        self.add("Via3", via(x + spine, y + self.track[shield]), "VSS")

    def switch_nets(self):
        return ["OUTP", "OUTN"] + [f"G{side}{self.bit(group)}" for group in range(self.bits) for side in "PN"]

    def spines(self):
        """Spines from the field outwards, shields included."""
        nets = self.switch_nets()
        return ["SHIELD_P", *nets[:2], "SHIELD_N", *nets[2:], "SHIELD_B", "VBN", "VCAS"]

    @staticmethod
    def net(key):
        return "VSS" if key in SHIELDS else key

    def spine_x(self, net, right):
        """x of the vertical Metal3 spine of net on the left or right side of the field."""
        offset = CLEAR + self.spines().index(net) * PITCH
        return self.side * self.pitch[0] + offset if right else -offset

    def route_spines(self):
        width, height = self.pitch
        reach = {}

        # row tracks from the left spine to the right one
        for row, groups in self.rows().items():
            for key in self.row_nets(groups):
                y = row * height + self.track[key]
                self.bus(key, y)
                reach.setdefault(key, []).append(y)

        # buses above the field for outputs and gates, below it for the bias
        top_keys = [key for key in self.spines() if key not in ("SHIELD_B", "VBN", "VCAS")]
        top = self.side * height + CLEAR
        self.buses = {key: top + index * PITCH for index, key in enumerate(top_keys)}
        self.buses["VBN"] = -CLEAR
        self.buses["VCAS"] = -CLEAR - PITCH
        self.shield_spines = []
        for key, y in self.buses.items():
            self.bus(key, y)
            low, high = min(reach[key] + [y]), max(reach[key] + [y])
            for x in (self.spine_x(key, False), self.spine_x(key, True)):
                self.add("Metal3", column(x, low, high), self.net(key))
                if key in SHIELDS:
                    self.shield_spines.append((x, low, high))
        low = min(min(reach[key]) for key in ("VBN", *self.switch_nets()[2:])) - CLEAR
        high = max(self.buses[key] for key in self.switch_nets()[2:])
        for x in (self.spine_x("SHIELD_B", False), self.spine_x("SHIELD_B", True)):
            self.add("Metal3", column(x, low, high), "VSS")
            self.shield_spines.append((x, low, high))
        self.inner = (self.spine_x("VCAS", False) - WIRE // 2 - CLEAR, self.buses["VCAS"] - WIRE // 2 - CLEAR,
                      self.spine_x("VCAS", True) + WIRE // 2 + CLEAR, max(self.buses.values()) + WIRE // 2 + CLEAR)
        self.outer = (self.inner[0] - RING, self.inner[1] - RING, self.inner[2] + RING, self.inner[3] + RING)

        # port pins above the ring, at the middle of the field, with the output shields beside them
        middle = self.side * width // 2
        pin_top = self.inner[3] + RING + CLEAR + PIN
        for index, key in enumerate(top_keys):
            x = middle + snap((index - (len(top_keys) - 1) / 2) * PITCH)
            self.add("Via3", via(x, self.buses[key]), self.net(key))
            self.add("Metal3", column(x, self.buses[key], pin_top - PIN), self.net(key))
            if key not in SHIELDS:
                self.design.append(templates.pin(key, "Metal3", (x - WIRE // 2, pin_top - PIN, x + WIRE // 2, pin_top)))

    def bus(self, key, y):
        """A Metal4 wire at y from the left spine of key to the right one."""
        left, right = self.spine_x(key, False), self.spine_x(key, True)
        self.add("Metal4", (left - VIA_END, y - WIRE // 2, right + VIA_END, y + WIRE // 2), self.net(key))
        for x in (left, right):
            self.add("Via3", via(x, y), self.net(key))

    def draw_ring(self):
        """The closed p+ guard ring around the unit field, its spines and channels, tied to VSS."""
        for layer, shape in taps.ring_shapes("ptap", self.inner, RING):
            self.add(layer, shape, None if layer == "pSD" else "VSS")

    def tap_stripes(self, unit):
        """The tap straps of each unit row, joined across the field and out to the ring on Metal2."""
        x0, _, x1, _ = self.outer
        height = self.pitch[1]
        self.unit_taps = [(x0, row * height + unit.strap(pin)[1], x1, row * height + unit.strap(pin)[3])
                          for row in range(self.side) for pin in ("TAPB.T", "TAPT.T")]
        for stripe in self.unit_taps:
            self.add("Metal2", stripe, "VSS")
            y = (stripe[1] + stripe[3]) // 2
            for x, low, high in self.shield_spines:
                if low <= y <= high:
                    self.add("Via2", via(x, y), "VSS")
        strap = unit.strap("TAPB.T")
        self.design.append(templates.pin("VSS", "Metal2", (self.inner[0], strap[1], -CLEAR, strap[3])))

    def place_mirror(self, mirror):
        placed = Mirrored(self.design, mirror, self.side * self.pitch[0], self.outer[1])
        x, y = placed.x, placed.y

        # bias stubs up through the ring to the buses below the field
        gate = mirror.strap("RS.G")
        gate_y = (gate[1] + gate[3]) // 2
        pair = first([(gate[0] + ENCLOSED + step, gate[2] - ENCLOSED - step)
                      for step in range(0, (gate[2] - gate[0]) // 2, tech.GRID)],
                     lambda pair: self.clear(mirror.metal3, [column(px, gate_y, self.buses["VBN"] - y) for px in pair]))
        diode = mirror.strap("MB2.D")
        middle, diode_y = (diode[0] + diode[2]) // 2, (diode[1] + diode[3]) // 2
        candidates = [middle + sign * step for step in range(0, (diode[2] - diode[0]) // 2, tech.GRID) for sign in (-1, 1)]
        single = first(candidates, lambda px: diode[0] + ENCLOSED <= px <= diode[2] - ENCLOSED
                       and self.clear(mirror.metal3, [column(px, diode_y, self.buses["VCAS"] - y)]))
        if pair is None or single is None:
            raise ValueError(f"no room for the VBN and VCAS wires through {self.mirror.name}")
        for px in pair:
            self.stack(x + px, y + gate_y, self.buses["VBN"], "VBN")
        self.stack(x + single, y + diode_y, self.buses["VCAS"], "VCAS")

        placed.supplies(self.design, self.unit_taps[0][3])

    def stack(self, x, y, top, net):
        stack(self.design, x, y, top, net)
