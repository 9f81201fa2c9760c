import itertools
import numbers

import klayout.db as kdb
from laygo2.object.database import Design

from .. import templates
from ..cell import Cell
from ..templates import adopt
from ..tech import sg13g2 as tech
from ..tech.sg13g2 import rule, snap
from . import HALF_VIA, SPACE, VIA_END, WIRE, taps
from .centroid_array import CLEAR, PIN, Built, Mirrored, box, column, first, place_slots, stack, via
from .mirror import Mirror
from .release_unit import DECAP, ReleaseDummy, ReleaseUnit
from .taps import RING

# the floorplan of the release study (doc release_path, Floorplan): rows from the top, a bit's units
# by its number and the dummy slot by x
MAP = ("3231",
       "23x3",
       "3032",
       "1323")
PHASES = {3: 1, 2: 2, 1: 3, 0: 3}  # the phase that releases each bit
WIDE_SPACE = rule("Mn.e")  # between long parallel Metal4 or Metal5 wires
PITCH = WIRE + WIDE_SPACE  # of the array's Metal4 and Metal5 wiring
ENCLOSED = HALF_VIA + rule("Vn.c")  # via centre to the edge of the strap under it
# the trees' Metal5 lanes and the H-tree's half-pitch verticals both lie over the release stage, clear of
# the cascode, the switches, the common-source and output risers and the output spines
LANE = 6300  # x in a unit of the first tree's Metal5 lane, nm
LANE_PITCH = PITCH  # between the trees' Metal5 lanes, which run side by side over the field
LANE_SHIELD = 5800  # x in a unit of a VDD Metal5 line between the output risers and the lanes
EDGE_SHIELD = 55  # x in a unit of a VDD Metal5 line between the left neighbour's lanes and the cascode
BIAS_BUS = 3000  # height in the bottom dummy row of the lowest bias bus, nm
POWER = 600  # width of the VDD tracks, nm
SPINE = 3000  # width of the VDD spines and of the VDD bus, which carry the whole field's supply current, nm
VDD_PIN = 10000  # length of the VDD pin on the bus, below the middle of the field, nm
ROW_NETS = ("VDD", "VCAS", "VBN")  # side spines from the field outwards
# Metal3 risers from a unit's n-well tap strap, which feeds its stage, to the row's VDD track, spread
# along the strap
SUPPLY_RISERS = ("VDD1", "VDD2", "VDD3", "VDD4", "VDD5", "VDD6")
OUTPUTS = ("OUTP", "OUTN")


def drawn_width(net):
    return POWER if net == "VDD" else WIRE


def spine_width(net):
    return SPINE if net == "VDD" else WIRE


def check_map(grid, bits):
    """grid as rows of marks, each bit's units counted and their centroid within half a pitch of the centre."""
    if not isinstance(grid, (list, tuple)) or not grid or not all(isinstance(line, str) for line in grid):
        raise ValueError(f"the map is a list of rows of marks, not {grid!r}")
    side = len(grid)
    if any(len(line) != side for line in grid):
        raise ValueError(f"the map {list(grid)} is not square")
    marks = {str(bit) for bit in bits} | {"x"}
    stray = sorted({mark for line in grid for mark in line} - marks)
    if stray:
        raise ValueError(f"the map holds {', '.join(stray)}, where only bits {sorted(bits)} and x may stand")
    centre = (side - 1) / 2
    for bit in bits:
        slots = [(row, column) for row, line in enumerate(grid) for column, mark in enumerate(line) if mark == str(bit)]
        if len(slots) != 2 ** bit:
            raise ValueError(f"bit {bit} has {len(slots)} slots in the map, not {2 ** bit}")
        dy = abs(sum(row for row, _ in slots) / len(slots) - centre)
        dx = abs(sum(column for _, column in slots) / len(slots) - centre)
        if max(dx, dy) > 0.5 + 1e-9:
            raise ValueError(f"bit {bit}'s centroid lies {dx:g} and {dy:g} pitches from the centre, more than half")
    return tuple(grid)


class ReleaseArray(Cell):
    """The units of every bit in a common-centroid map, in one ring of dummy sources, inside a p+ guard ring.

    Each unit takes the data line of its bit and the phase and complement of its group, over a
    balanced tree for each of these nets: an H-tree over the map, vertical on Metal5 lanes over the
    release stages and horizontal on Metal4, pruned to the units of the net, so that every unit sees
    the same wire from the pin. The trees' tops are pins above the ring. The tree wires that cross a
    source row run over a VSS Metal3 plate, and a VDD Metal5 line in every column keeps the lanes
    from the output risers.

    OUTP and OUTN run on Metal4 tracks along every unit row to one Metal5 spine each beside the
    trees' trunks, which leaves as a pin above the ring between VDD spines. VDD, VCAS and VBN run on
    Metal4 tracks along every row to Metal5 spines over the dummy columns, and buses in the bottom
    dummy row join the spines and the mirror below the ring. VDD enters on its pin on the middle of
    its bus, 3 um wide like its spines. Every dummy holds NMOS decoupling on VDD, so that a phase
    edge draws the stages' charge from beside the field.
    """

    def __init__(self, units, mirror, grid=MAP, phases=PHASES, name="release_array"):
        if not isinstance(units, dict) or not units:
            raise ValueError(f"units is a map of bit to its ReleaseUnit, not {units!r}")
        for bit, unit in units.items():
            if not isinstance(bit, numbers.Integral) or isinstance(bit, bool) or bit < 0:
                raise ValueError(f"bit {bit!r} is not a bit number")
            if not isinstance(unit, ReleaseUnit):
                raise ValueError(f"the unit of bit {bit} must be a ReleaseUnit, not {type(unit).__name__}")
        if len({unit.name for unit in units.values()}) != len(units):
            raise ValueError("every bit's unit needs a name of its own")
        if not isinstance(mirror, Mirror):
            raise ValueError(f"the array's mirror must be a Mirror, not {type(mirror).__name__}")
        if sorted(phases) != sorted(units):
            raise ValueError(f"phases {dict(phases)} do not name the bits {sorted(units)}")
        self.units = dict(sorted(units.items(), reverse=True))
        self.mirror = mirror
        self.grid = check_map(grid, list(units))
        self.phases = dict(phases)
        self.dummy = ReleaseDummy(next(iter(self.units.values())), name=f"{name}_dummy", decap=DECAP)
        self.name = name
        groups = sorted(set(self.phases.values()))
        # a phase and its complement switch together in opposite senses, so their wires never lie side by
        # side; the data lines, quiet at the phase edges, lie between the phases, and never beside a phase
        # of their own group, whose edge would reach the stage while it is transparent
        clocks = [f"PH{group}" for group in groups] + [f"PH{group}B" for group in groups]
        self.trees = None
        for bits in itertools.permutations(self.units):
            data = [f"DB{bit}" for bit in bits]
            order = [net for pair in zip(clocks, data + [None] * len(clocks)) for net in pair if net]
            if all(not self.own_phase(a, b) and not self.own_phase(b, a) for a, b in zip(order, order[1:])):
                self.trees = order
                break
        if self.trees is None:
            raise ValueError(f"no order of the trees keeps each data line from its own phases: {dict(phases)}")
        self.ports = (*[f"DB{bit}" for bit in self.units], *[f"PH{group}{side}" for group in groups for side in ("", "B")],
                      "OUTP", "OUTN", "IREF", "VDD", "VSS")

    def own_phase(self, data, clock):
        """Whether clock is the phase or complement of the group of data line data."""
        if not data.startswith("DB") or not clock.startswith("PH"):
            return False
        return clock.rstrip("B") == f"PH{self.phases[int(data[2:])]}"

    @property
    def side(self):
        return len(self.grid) + 2

    def slots(self):
        """{(row, column): bit} of the whole field, rows counted from the bottom, None on the dummy slots."""
        found = {(row, column): None for row in range(self.side) for column in range(self.side)}
        for index, line in enumerate(self.grid):
            for column, mark in enumerate(line):
                found[(len(self.grid) - index, column + 1)] = None if mark == "x" else int(mark)
        return found

    def dummy_slots(self):
        return sorted(slot for slot, bit in self.slots().items() if bit is None)

    def unit_nets(self, bit):
        group = self.phases[bit]
        return {"DB": f"DB{bit}", "PH": f"PH{group}", "PHB": f"PH{group}B"}

    # netlist

    def netlist(self):
        lines = [f"* {self.name}", f".subckt {self.name} {' '.join(self.ports)}"]
        for (row, column), bit in sorted(self.slots().items()):
            if bit is None:
                lines.append(f"XD{row}_{column} {' '.join(self.dummy.ports)} {self.dummy.name}")
                continue
            unit = self.units[bit]
            nets = self.unit_nets(bit)
            lines.append(f"XU{row}_{column} {' '.join(nets.get(port, port) for port in unit.ports)} {unit.name}")
        lines.append(f"XMIRROR {' '.join(self.mirror.ports)} {self.mirror.name}")
        lines += [f".ends {self.name}", ""]
        cells = [unit.netlist() for unit in self.units.values()] + [self.dummy.netlist(), self.mirror.netlist()]
        return "\n".join(lines) + "\n".join(cells)

    # layout

    def layout(self):
        built = {bit: Built(unit) for bit, unit in self.units.items()}
        dummy, mirror = Built(self.dummy), Built(self.mirror)
        sizes = {item.cell.name: item.size for item in (*built.values(), dummy)}
        if len(set(sizes.values())) != 1:
            raise ValueError(f"the units and the dummy differ in outline: {sizes}")
        layout = kdb.Layout()
        layout.dbu = tech.DBU
        for item in (*built.values(), dummy, mirror):
            adopt(layout, item.layout, item.cell.name)

        self.design = Design(name=self.name, libname=tech.NAME)
        self.pitch = dummy.size
        self.plan_heights(next(iter(built.values())))
        self.place_units(built, dummy)
        self.access = {bit: self.plan_access(item) for bit, item in built.items()}
        self.route_trees()
        self.route_rows()
        self.shield_sources(built)
        self.tap_stripes(dummy)
        self.place_mirror(mirror)
        self.draw_ring()
        return templates.export_alone(self.design, layout, self.name)

    def add(self, layer, shape, net=None):
        self.design.append(templates.rect(layer, shape, net))

    def wire(self, layer, a, b, net, width=WIRE):
        """A horizontal (Metal4) or vertical (Metal3, Metal5) wire between two via centres."""
        (x0, y0), (x1, y1) = sorted([a, b])
        half = width // 2
        if y0 == y1:
            self.add(layer, (x0 - VIA_END, y0 - half, x1 + VIA_END, y0 + half), net)
        elif x0 == x1:
            low, high = min(y0, y1), max(y0, y1)
            self.add(layer, (x0 - half, low - VIA_END, x0 + half, high + VIA_END), net)
        else:
            raise ValueError(f"{net}: a wire from {a} to {b} is neither horizontal nor vertical")

    def cut(self, name, point, net):
        self.add(name, via(*point), net)

    def plan_heights(self, unit):
        """Heights in a unit row of the pads, the tree wires and the row tracks, from the unit's Metal4."""
        width, height = self.pitch
        band = unit.metal4.bbox()
        first_pad = band.top + WIDE_SPACE + WIRE // 2
        self.pad_y = {net: first_pad + index * PITCH for index, net in enumerate(self.trees)}
        self.lane_x = {net: LANE + index * LANE_PITCH for index, net in enumerate(self.trees)}
        # VDD tracks keep the bias tracks apart from the pads and the tree wires, whose phases would
        # otherwise kick VBN and VCAS unevenly
        self.track = {"VDD_PADS": first_pad + len(self.trees) * PITCH}
        self.track["VCAS"] = self.track["VDD_PADS"] + PITCH
        self.track["VDD"] = height + POWER
        self.track["OUTP"] = self.track["VDD"] + POWER // 2 + WIDE_SPACE + WIRE // 2 + PITCH
        self.track["OUTN"] = self.track["OUTP"] + PITCH
        self.track["VDD_ABOVE"] = self.track["OUTN"] + self.track["OUTP"] - self.track["VDD"]
        self.track["VBN"] = band.bottom - WIDE_SPACE - WIRE // 2 - PITCH
        self.track["VDD_TREES"] = self.track["VBN"] - PITCH
        lowest = min(self.pad_y.values()) - height // 2
        if lowest - WIRE // 2 - WIDE_SPACE < self.track["VDD_ABOVE"] - height + POWER // 2:
            raise ValueError("the tree wires under the stage band would meet the output tracks")
        if max(self.pad_y.values()) - height // 2 + WIRE // 2 + WIDE_SPACE > self.track["VDD_TREES"] - WIRE // 2:
            raise ValueError("the tree wires under the stage band would meet the VDD track below VBN")
        if self.track["VCAS"] + WIRE // 2 + WIDE_SPACE > self.track["VDD"] - POWER // 2:
            raise ValueError("the pads and the VCAS track would meet the VDD track above the unit")
        if max(self.lane_x.values()) + width // 2 + WIRE // 2 + WIDE_SPACE > width:
            raise ValueError("the trees' lanes do not fit a unit")

    def place_units(self, built, dummy):
        cells = [(f"{'XD' if bit is None else 'XU'}{row}_{column}", dummy if bit is None else built[bit], column, row)
                 for (row, column), bit in sorted(self.slots().items())]
        place_slots(self.design, self.pitch, cells)
        self.decap_gate = dummy.strap("MCAP.G")
        self.decap_metal3 = dummy.metal3

    def origin(self, slot):
        return slot[1] * self.pitch[0], slot[0] * self.pitch[1]

    def plan_access(self, unit):
        """{net: (x, contact y, Metal2 extension or None)} of the Metal3 risers from a unit's straps to its wiring.

        Each riser is the free track over its strap nearest a preferred x, clear of the unit's own
        Metal3, of the neighbours' and of the risers before it.
        """
        width, height = self.pitch
        blocked = kdb.Region()
        for dx, dy in ((0, 0), (-width, 0), (width, 0), (0, height), (0, -height)):
            blocked += unit.metal3.moved(dx, dy)
        keep = blocked.sized(SPACE)
        found = {}

        def union(*pins):
            boxes = [unit.strap(pin) for pin in pins]
            return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))

        drain = unit.strap("SWN.D")
        extension = (drain[2] - WIRE, drain[1], drain[2] + 2 * ENCLOSED, drain[3])
        stage = unit.strap("MPCN.G")
        tap = unit.strap("TAPT.T")
        wanted = [("OUTP", unit.strap("SWP.D"), self.track["OUTP"], None, None),
                  ("OUTN", (drain[0], drain[1], extension[2], drain[3]), self.track["OUTN"], None, extension),
                  ("PH", union("MPCN.G", "MNCN.G"), None, stage[2], None),
                  ("PHB", union("MPCP.G", "MNCP.G"), None, stage[2], None),
                  ("DB", unit.strap("MLN.G"), None, None, None),
                  ("VCAS", unit.strap("MC.G"), self.track["VCAS"], None, None),
                  ("VBN", unit.strap("MS.G"), self.track["VBN"], None, None),
                  *[(key, tap, self.track["VDD"], tap[0] + (tap[2] - tap[0]) * index // (len(SUPPLY_RISERS) + 1), None)
                    for index, key in enumerate(SUPPLY_RISERS, start=1)]]
        reach = max(self.pad_y.values())
        for net, strap, top, prefer, extra in wanted:
            y = (strap[1] + strap[3]) // 2
            end = reach if top is None else top
            low, high = strap[0] + ENCLOSED, strap[2] - ENCLOSED
            middle = (low + high) // 2 if prefer is None else prefer
            candidates = sorted(range(low + (-low) % tech.GRID, high + 1, tech.GRID), key=lambda x: (abs(x - middle), x))
            x = first(candidates, lambda x: (keep & box(*column(x, y, end))).is_empty())
            if x is None:
                raise ValueError(f"no free Metal3 track from {net} of {unit.cell.name} to its wiring")
            found[net] = (x, y, extra)
            shape = box(*column(x, y, end))
            keep += shape.sized(SPACE)
        if not (unit.metal4 & box(0, min(self.pad_y.values()) - WIRE, width, height)).is_empty():
            raise ValueError(f"{unit.cell.name} has Metal4 where the pads go")
        return found

    def riser(self, slot, net, key, top):
        """Via2 on the strap of key in the unit at slot, a Metal3 riser up to top and a Via3 there."""
        x0, y0 = self.origin(slot)
        x, y, extra = self.access[self.slots()[slot]][key]
        if extra is not None:
            self.add("Metal2", (x0 + extra[0], y0 + extra[1], x0 + extra[2], y0 + extra[3]), net)
        stack(self.design, x0 + x, y0 + y, top, net)
        return x0 + x

    # trees

    def leaf(self, net, row, column):
        """Leaf point of net in the unit at core row and column (0 at the bottom left)."""
        width, height = self.pitch
        return (column + 1) * width + self.lane_x[net], (row + 1) * height + self.pad_y[net]

    def tree(self, net, leaves):
        """Segments ((x, y), (x, y)) of the H-tree over the core, pruned to leaves, and its root."""
        side = len(self.grid)
        segments = []

        def node(columns, rows):
            xs = [self.leaf(net, 0, c)[0] for c in columns]
            ys = [self.leaf(net, r, 0)[1] for r in rows]
            return snap(sum(xs) / len(xs)), snap(sum(ys) / len(ys))

        def build(columns, rows, depth):
            here = node(columns, rows)
            if len(columns) == 1 and len(rows) == 1:
                return
            across = len(rows) == 1 or (depth % 2 == 0 and len(columns) > 1)
            if across:
                half = len(columns) // 2
                parts = [(columns[:half], rows), (columns[half:], rows)]
            else:
                half = len(rows) // 2
                parts = [(columns, rows[:half]), (columns, rows[half:])]
            for cols, rws in parts:
                if any((r, c) in leaves for r in rws for c in cols):
                    segments.append((here, node(cols, rws)))
                    build(cols, rws, depth + 1)

        build(list(range(side)), list(range(side)), 0)
        return segments, node(list(range(side)), list(range(side)))

    def route_trees(self):
        width, height = self.pitch
        self.roots = {}
        core = {}
        for (row, column), bit in self.slots().items():
            if bit is not None:
                for key, net in self.unit_nets(bit).items():
                    core.setdefault(net, []).append(((row - 1, column - 1), (row, column), key))
        self.top = self.side * height + CLEAR + RING + CLEAR + PIN
        for net in self.trees:
            leaves = {position for position, _, _ in core[net]}
            segments, root = self.tree(net, leaves)
            nodes = {root}
            for a, b in segments:
                self.wire("Metal4" if a[1] == b[1] else "Metal5", a, b, net)
                nodes.update((a, b))
            for point in nodes:
                self.cut("Via4", point, net)
            for (row, column), slot, key in core[net]:
                point = self.leaf(net, row, column)
                x = self.riser(slot, net, key, point[1])
                self.wire("Metal4", point, (x, point[1]), net)
            self.wire("Metal5", root, (root[0], self.top - VIA_END), net)
            self.design.append(templates.pin(net, "Metal5", (root[0] - WIRE // 2, self.top - PIN,
                                                             root[0] + WIRE // 2, self.top)))
            self.roots[net] = root

    # rows, spines and buses

    def spine_x(self, net, right):
        """x of the Metal5 spine of net over the left or right dummy column, the field's nets nearest the field."""
        offset = CLEAR
        for other in ROW_NETS:
            size = spine_width(other)
            if other == net:
                offset += size // 2
                break
            offset += size + WIDE_SPACE
        return (self.side - 1) * self.pitch[0] + offset if right else self.pitch[0] - offset

    def route_rows(self):
        width, height = self.pitch
        # the output spines lie between two VDD spines from the field up to the pins, and the output
        # tracks between two VDD tracks, so that OUTP and OUTN see alike neighbours and no tree runs
        # beside either
        trunk = max(self.roots[net][0] for net in self.trees)
        self.output_x = {net: trunk + (index + 2) * PITCH for index, net in enumerate(OUTPUTS)}
        shields = (trunk + PITCH, trunk + (len(OUTPUTS) + 2) * PITCH)
        lanes = min(self.lane_x.values()) + self.side // 2 * width
        if shields[1] + PITCH > lanes:
            raise ValueError("the output spines would meet the lanes of the next unit column")
        reach = {net: [] for net in ROW_NETS + OUTPUTS}
        for row in range(1, self.side - 1):
            y0 = row * height
            risers = {net: [] for net in OUTPUTS}
            for column in range(1, self.side - 1):
                slot = (row, column)
                if self.slots()[slot] is None:
                    continue
                for net in OUTPUTS:
                    risers[net].append(self.riser(slot, net, net, y0 + self.track[net]))
                for net in ("VCAS", "VBN"):
                    self.riser(slot, net, net, y0 + self.track[net])
                for key in SUPPLY_RISERS:
                    self.riser(slot, "VDD", key, y0 + self.track["VDD"])
            for net in ROW_NETS:
                reach[net].append(y0 + self.track[net])
                self.row_track(net, y0 + self.track[net])
            for key, size in (("VDD_ABOVE", POWER), ("VDD_PADS", WIRE), ("VDD_TREES", WIRE)):
                reach["VDD"].append(y0 + self.track[key])
                self.row_track("VDD", y0 + self.track[key], size)

            # each output row reaches only its own units and the output's spine in the middle of the field
            for net in OUTPUTS:
                y = y0 + self.track[net]
                xs = risers[net] + [self.output_x[net]]
                self.wire("Metal4", (min(xs), y), (max(xs), y), net)
                self.cut("Via4", (self.output_x[net], y), net)
                reach[net].append(y)

        # outputs leave as pins over the ring; bias and supply come from below over buses and side spines
        for x in shields:
            self.wire("Metal5", (x, min(reach["VDD"])), (x, self.top - VIA_END), "VDD")
            for y in reach["VDD"]:
                self.cut("Via4", (x, y), "VDD")
        # a VDD line beside the lanes in every column, and one at the left edge of every column whose
        # left neighbour carries the H-tree's half-pitch verticals, which end 0.3 um from its edge
        lines = [column * width + LANE_SHIELD for column in range(1, self.side - 1)]
        lines += [column * width + EDGE_SHIELD for column in range(2, self.side - 1)
                  if min(abs(column * width + EDGE_SHIELD - x) for x in shields) >= PITCH]
        for x in lines:
            self.wire("Metal5", (x, min(reach["VDD"])), (x, max(reach["VDD"])), "VDD")
            for y in reach["VDD"]:
                self.cut("Via4", (x, y), "VDD")
        for net in OUTPUTS:
            x = self.output_x[net]
            self.wire("Metal5", (x, min(reach[net])), (x, self.top - VIA_END), net)
            self.design.append(templates.pin(net, "Metal5", (x - WIRE // 2, self.top - PIN, x + WIRE // 2, self.top)))
        self.buses = {"VBN": BIAS_BUS, "VCAS": BIAS_BUS + PITCH, "VDD": BIAS_BUS + 2 * PITCH + (SPINE - WIRE) // 2}
        for net, y in self.buses.items():
            self.row_track(net, y, spine_width(net))
            low, high = min(reach[net] + [y]), max(reach[net] + [y])
            reach_y = max(VIA_END, spine_width(net) // 2)
            for right in (False, True):
                x = self.spine_x(net, right)
                self.add("Metal5", (x - spine_width(net) // 2, low - reach_y, x + spine_width(net) // 2, high + reach_y),
                         net)
        middle = self.side * width // 2
        y = self.buses["VDD"]
        self.design.append(templates.pin("VDD", "Metal4", (middle - VDD_PIN // 2, y - SPINE // 2,
                                                            middle + VDD_PIN // 2, y + SPINE // 2)))
        self.feed_decaps()

    def feed_decaps(self):
        """Metal3 risers from each dummy's decoupling gate strap to the nearest VDD track that spans the field.

        A dummy of a unit row reaches the row's own VDD track, the one its stages feed from, a dummy of
        the top row the track of the row below it, and one of the bottom row the VDD bus.
        """
        width, height = self.pitch
        gate = self.decap_gate
        middle = (gate[1] + gate[3]) // 2
        for slot in self.dummy_slots():
            row = slot[0]
            x0, y0 = self.origin(slot)
            if row == 0:
                y = self.buses["VDD"]
            elif row == self.side - 1:
                y = y0 - height + self.track["VDD"]
            else:
                y = y0 + self.track["VDD"]
            # the same three columns in every dummy, clear of its VSS trunks in the middle and of the output
            # and VDD risers that reach the top row from the units below, so that the risers of a side
            # dummy and of the top dummy above it meet on one track as one wire
            keep = self.decap_metal3.sized(SPACE)
            xs = []
            for fraction in (1 / 4, 3 / 4, 7 / 8):
                x = snap(gate[0] + (gate[2] - gate[0]) * fraction)
                if not (keep & box(*column(x, middle, y - y0))).is_empty():
                    raise ValueError(f"the decap riser at {x} nm of slot {slot} meets the dummy's own Metal3")
                xs.append(x0 + x)
            for x in xs:
                stack(self.design, x, y0 + middle, y, "VDD")
            # the tracks end at the spines, inside the side columns
            ends = [min(max(x, self.spine_x("VDD", False)), self.spine_x("VDD", True)) for x in xs]
            self.wire("Metal4", (min(xs + ends), y), (max(xs + ends), y), "VDD", POWER)

    def shield_sources(self, built):
        """A Metal3 plate on VSS over the source row of every unit, under the H-trees' Metal4 wires.

        The plate takes in the unit's own VSS Metal3 there and keeps its space to the rest.
        """
        width, height = self.pitch
        low = self.track["VDD_ABOVE"] - height + POWER // 2 + WIDE_SPACE
        high = self.track["VDD_TREES"] - WIRE // 2 - WIDE_SPACE
        plates = {}
        for bit, unit in built.items():
            ties = kdb.Region([kdb.Box(x - 1, bottom, x + 1, top) for x, bottom, top in unit.vss])
            others = unit.metal3 - unit.metal3.interacting(ties)
            plate = box(SPACE, low, width - SPACE, high) - others.sized(SPACE)
            if (plate & unit.metal3.interacting(ties)).is_empty():
                raise ValueError(f"{unit.cell.name} has no VSS Metal3 under the source shield")
            plates[bit] = plate
        for slot, bit in self.slots().items():
            if bit is None:
                continue
            x0, y0 = self.origin(slot)
            for polygon in plates[bit].moved(x0, y0).each():
                shape = polygon.bbox()
                if polygon.is_box():
                    self.add("Metal3", (shape.left, shape.bottom, shape.right, shape.top), "VSS")
                else:
                    for part in kdb.Region(polygon).decompose_trapezoids_to_region().each():
                        piece = part.bbox()
                        self.add("Metal3", (piece.left, piece.bottom, piece.right, piece.top), "VSS")

    def row_track(self, net, y, size=None):
        """A Metal4 track at y from the left spine of net to the right one, with Via4s over the whole crossing."""
        size = size or drawn_width(net)
        left, right = self.spine_x(net, False), self.spine_x(net, True)
        reach = max(VIA_END, spine_width(net) // 2)
        self.add("Metal4", (left - reach, y - size // 2, right + reach, y + size // 2), net)
        for x in (left, right):
            self.via_field("Via4", (x - spine_width(net) // 2, y - size // 2, x + spine_width(net) // 2, y + size // 2),
                           net)

    def via_field(self, name, crossing, net):
        """Vias on the via pitch, centred in the crossing box of two wires, each with an end's enclosure.

        Three rows at the most, because a larger array asks a wider space.
        """
        pitch = 2 * HALF_VIA + rule("Vn.b")
        inner = [crossing[0] + VIA_END, crossing[1] + VIA_END, crossing[2] - VIA_END, crossing[3] - VIA_END]
        counts = [max(1, (inner[2] - inner[0]) // pitch + 1), min(3, max(1, (inner[3] - inner[1]) // pitch + 1))]
        middle = ((crossing[0] + crossing[2]) // 2, (crossing[1] + crossing[3]) // 2)
        for i in range(counts[0]):
            for j in range(counts[1]):
                point = (snap(middle[0] + (i - (counts[0] - 1) / 2) * pitch),
                         snap(middle[1] + (j - (counts[1] - 1) / 2) * pitch))
                self.cut(name, point, net)

    # supplies, ring and mirror

    def tap_stripes(self, dummy):
        """The bottom tap strap of each slot row, joined across the field and out to the ring on Metal2."""
        width, height = self.pitch
        self.inner = (-CLEAR, -CLEAR, self.side * width + CLEAR, self.side * height + CLEAR)
        self.outer = (self.inner[0] - RING, self.inner[1] - RING, self.inner[2] + RING, self.inner[3] + RING)
        strap = dummy.strap("TAP.T")
        self.stripes = [(self.outer[0], row * height + strap[1], self.outer[2], row * height + strap[3])
                        for row in range(self.side)]
        for stripe in self.stripes:
            self.add("Metal2", stripe, "VSS")
        self.design.append(templates.pin("VSS", "Metal2", (self.inner[0], strap[1], strap[0] - CLEAR // 2, strap[3])))

    def draw_ring(self):
        for layer, shape in taps.ring_shapes("ptap", self.inner, RING):
            self.add(layer, shape, None if layer == "pSD" else "VSS")

    def place_mirror(self, mirror):
        placed = Mirrored(self.design, mirror, self.side * self.pitch[0], self.outer[1])
        x, y = placed.x, placed.y

        keep = mirror.metal3.sized(SPACE)
        for net, pin in (("VBN", "RS.G"), ("VCAS", "MB2.D"), ("VDD", "TAPN.T")):
            strap = mirror.strap(pin)
            strap_y = (strap[1] + strap[3]) // 2
            middle = (strap[0] + strap[2]) // 2
            candidates = sorted(range(strap[0] + ENCLOSED, strap[2] - ENCLOSED + 1, tech.GRID),
                                key=lambda px: (abs(px - middle), px))
            column_x = first(candidates, lambda px: (keep & box(*column(px, strap_y, self.buses[net] - y))).is_empty())
            if column_x is None:
                raise ValueError(f"no room for the {net} wire from {self.mirror.name} to its bus")
            keep += box(*column(column_x, strap_y, self.buses[net] - y)).sized(SPACE)
            stack(self.design, x + column_x, y + strap_y, self.buses[net], net)

        placed.supplies(self.design, self.stripes[0][3], vdd_pin=False)
