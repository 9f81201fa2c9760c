import heapq
import numbers

import klayout.db as kdb
import numpy as np
from laygo2.object.database import Design
from laygo2.object.template import NativeInstanceTemplate

from .. import centroid, templates
from ..cell import Cell
from ..primitives import HALF_VIA, SHORTEST, SPACE, VIA_END, WIRE
from ..primitives.centroid_array import CLEAR, PIN
from ..templates import adopt, pin_boxes, region
from ..primitives.taps import RING, ring_shapes
from ..tech import sg13g2 as tech
from ..tech.sg13g2 import snap, snap_up

BITS = 4
ROUTED_PHASES = 3
PROBE = "CS3"  # net label on the common source of one MSB pair
PITCH = tech.PITCH["Metal3"]  # Metal3 and Metal4 alike
ORDER = (2, 3, 1, 0)  # latches from left to right: the MSB over the array's gate pins, bits 1 and 0 side by side on PH3
GAP = 2 * CLEAR  # between latches, wider than NW.b because their n-wells reach their edges
SUPPLY = 1000  # width of the VDD bus and trunk
TURN = 2 * PITCH  # cost of a via in the maze
CHANNEL = ("SHIELD_P", "OUTP", "OUTN", "SHIELD_N")  # tracks above the array pins, the outputs between VSS shields


def check_groups(groups):
    """Groups of bit numbers, MSB group first; every bit of the DAC exactly once."""
    if not isinstance(groups, (list, tuple)) or not groups:
        raise ValueError(f"groups is a list of lists of bit numbers, not {groups!r}")
    seen = []
    for group in groups:
        if not isinstance(group, (list, tuple)) or not group:
            raise ValueError(f"group {group!r} is not a list of bit numbers")
        for bit in group:
            if not isinstance(bit, numbers.Integral) or isinstance(bit, bool) or not 0 <= bit < BITS:
                raise ValueError(f"bit {bit!r} is not one of the DAC's bits 0 to {BITS - 1}")
            if bit in seen:
                raise ValueError(f"groups {groups!r} name bit {bit} twice")
            seen.append(bit)
    missing = sorted(set(range(BITS)) - set(seen))
    if missing:
        raise ValueError(f"groups {groups!r} miss bit {', '.join(map(str, missing))}")
    return [list(group) for group in groups]


def check_phases(phases, groups):
    if not isinstance(phases, (list, tuple)) or len(phases) != len(groups):
        raise ValueError(f"phases {phases!r} must give one phase for each of the {len(groups)} groups")
    for phase in phases:
        if not isinstance(phase, numbers.Real) or isinstance(phase, bool) or not 0 < phase < 1:
            raise ValueError(f"phase {phase!r} is not a fraction of the period inside (0, 1)")
    if any(later <= earlier for earlier, later in zip(phases, phases[1:])):
        raise ValueError(f"phases {list(phases)} do not increase from the MSB group to the LSB group")
    return list(phases)


def check_rate(fs):
    if not isinstance(fs, numbers.Real) or isinstance(fs, bool) or fs <= 0:
        raise ValueError(f"fs = {fs!r}: the sample rate is a frequency above zero")
    return float(fs)


class BitwiseDac(Cell):
    """The 4-bit NRZ current-steering DAC whose bit groups are released at their own phases.

    Each bit has its own retiming latch and driver, sized for its own number of switch
    pairs; the latch of every bit of group k is clocked by PH<k+1>.

    The layout puts the array at the origin, a channel of output and gate tracks over its
    port pins, and the latch row in a p+ ring of its own above the channel. The gate wires
    are routed out of the latches by a small maze search, and every one of them is brought
    to the length of the longest with a detour over a second track, so that the eight gate
    wires have one drawn length. Their loads still differ, because the array's GP and GN
    wires have different neighbours.
    """

    def __init__(self, array, latches, fs=400e6, groups=([3], [2], [1, 0]), phases=(0.25, 0.5, 0.75), name="bitwise_dac"):
        self.groups = check_groups(groups)
        if len(self.groups) != ROUTED_PHASES:
            raise ValueError(f"groups {groups!r} form {len(self.groups)} groups, but the layout routes "
                             f"{ROUTED_PHASES} phase pins (PH1 to PH{ROUTED_PHASES}), so give {ROUTED_PHASES} groups")
        self.phases = check_phases(phases, self.groups)
        self.fs = check_rate(fs)
        self.array = array
        self.latches = latches
        self.name = name
        self.ports = ("OUTP", "OUTN", *(f"D{bit}" for bit in reversed(range(BITS))),
                      *(f"PH{k + 1}" for k in range(len(self.groups))), "IREF", "VDD", "VSS")

    def phase_of(self, bit):
        return next(k + 1 for k, group in enumerate(self.groups) if bit in group)

    def netlist(self):
        lines = [f"* {self.name}", f".subckt {self.name} {' '.join(self.ports)}",
                 f"XARRAY {' '.join(self.array.ports)} {self.array.name}"]
        for bit in reversed(range(BITS)):
            latch = self.latches[bit]
            lines.append(f"XL{bit} D{bit} PH{self.phase_of(bit)} GP{bit} GN{bit} VDD VSS {latch.name}")
        lines += [f".ends {self.name}", ""]
        cells = [self.array] + [self.latches[bit] for bit in reversed(range(BITS))]
        seen, texts = set(), []
        for cell in cells:
            if cell.name not in seen:
                seen.add(cell.name)
                texts.append(cell.netlist())
        return "\n".join(lines) + "".join(texts)

    # layout

    def layout(self):
        layout = kdb.Layout()
        layout.dbu = tech.DBU
        self.design = Design(name=self.name, libname=tech.NAME)
        self.drawn = []
        self.blocked = {metal: kdb.Region() for metal in tech.METALS}
        self.lengths = {}

        array = self.place(layout, self.array, "XARRAY", (0, 0))
        gates = [array.pins[f"G{side}{bit}"][1] for bit in range(BITS) for side in "PN"]
        self.pin_top = max(box.top for box in gates)
        tracks = snap_up(self.pin_top + CLEAR, PITCH)
        self.track = {key: tracks + index * PITCH for index, key in enumerate(CHANNEL)}
        for bit in range(BITS):
            for side in "PN":
                self.track[f"G{side}{bit}.low"] = tracks + (len(CHANNEL) + 2 * bit + (side == "N")) * PITCH
                self.track[f"G{side}{bit}.high"] = tracks + (len(CHANNEL) + 2 * BITS + 2 * bit + (side == "N")) * PITCH
        ring_low = max(self.track.values()) + WIRE // 2 + CLEAR
        row_y = snap_up(ring_low + RING + CLEAR, PITCH)

        latches = self.place_row(layout, row_y, (gates[0].left + gates[-1].right) // 2)
        for bit in ORDER:
            self.escape_latch(bit, latches[bit])
        row = (min(latch.box.left for latch in latches.values()), row_y,
               max(latch.box.right for latch in latches.values()), max(latch.box.top for latch in latches.values()))
        self.bus = snap_up(row[3] + PITCH + WIRE // 2 + SPACE + SUPPLY // 2, PITCH)
        inner = (row[0] - CLEAR, ring_low + RING, row[2] + CLEAR, self.bus + SUPPLY // 2 + CLEAR)
        self.route_gates(array, latches)
        self.route_outputs(array, min(array.box.left, inner[0] - RING))
        self.supplies(array, latches, row, inner)
        self.route_inputs(latches, inner)
        self.route_reference(array)
        self.check_spacing()

        made = templates.export_alone(self.design, layout, self.name)
        self.label_common_source(made)
        return made

    def label_common_source(self, layout):
        """Name the common source of one MSB pair CS3, on its Metal2 strap, so that benches can probe it.

        The eight MSB units are alike, so the extracted netlist gives their inner nets no name of the schematic's.
        """
        slot = next(slot for slot, group in sorted(self.array.slots().items())
                    if group != centroid.DUMMY and self.array.bit(group) == BITS - 1)
        x, y = self.array.positions()[slot]
        strap = self.array.unit.floorplan().strap("SWP.S")
        where = kdb.Trans(x + (strap[0] + strap[2]) // 2, y + (strap[1] + strap[3]) // 2)
        layout.cell(self.name).shapes(layout.layer(*tech.layer("Metal2", tech.LABEL))).insert(kdb.Text(PROBE, where))

    def place(self, layout, cell, name, origin, source=None):
        """Adopt cell's layout at origin, and note its pins and metal in block coordinates."""
        source = source or cell.layout()
        adopted = adopt(layout, source, cell.name)
        box = adopted.bbox()
        inst = NativeInstanceTemplate(libname=tech.NAME, cellname=cell.name,
                                      bbox=np.array([[box.left, box.bottom], [box.right, box.top]])).generate(name=name)
        inst.xy = np.array(origin)
        self.design.append(inst)
        shift = kdb.Trans(*origin)
        shapes = {name: region(layout, adopted, name).transformed(shift) for name in (*tech.METALS, "Via2", "Via3")}
        for metal in tech.METALS:
            self.blocked[metal] += shapes[metal]
        pins = {port: (metal, pin.transformed(shift)) for port, (metal, pin) in pin_boxes(source, source.cell(cell.name)).items()}
        return Placed(cell, box.transformed(shift), pins, shapes)

    def place_row(self, layout, y, middle):
        """The latches side by side, the row centred on the gate pins of the array."""
        sources = {bit: self.latches[bit].layout() for bit in ORDER}
        sizes = {bit: sources[bit].cell(self.latches[bit].name).bbox() for bit in ORDER}
        width = sum(sizes[bit].width() for bit in ORDER) + GAP * (len(ORDER) - 1)
        x = snap(middle - width / 2, PITCH)
        placed = {}
        for bit in ORDER:
            left = snap_up(x - sizes[bit].left, PITCH)
            placed[bit] = self.place(layout, self.latches[bit], f"XL{bit}", (left, y - snap(sizes[bit].bottom, PITCH)),
                                     sources[bit])
            x = placed[bit].box.right + GAP
        return placed

    def add(self, layer, box, net):
        self.design.append(templates.rect(layer, box, net))
        self.drawn.append((layer, box, net))
        if layer in self.blocked:
            self.blocked[layer].insert(kdb.Box(*box))

    def via(self, layer, x, y, net):
        self.add(layer, (x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA), net)

    def wire(self, layer, start, end, net, width=WIRE):
        """A straight Metal3 or Metal4 wire between two via centres, lengthened to the minimum area.

        A wire of no length is a pad along the layer's own direction.
        """
        (x0, y0), (x1, y1) = sorted([start, end])
        if x0 == x1 and (y0 != y1 or layer == "Metal3"):
            low, high = sorted((y0, y1))
            low, high = stretch(low - VIA_END, high + VIA_END)
            self.add(layer, (x0 - width // 2, low, x0 + width // 2, high), net)
        else:
            low, high = stretch(x0 - VIA_END, x1 + VIA_END)
            self.add(layer, (low, y0 - width // 2, high, y0 + width // 2), net)
        return abs(x1 - x0) + abs(y1 - y0)

    def path(self, points, net):
        """Wires along points, given as (x, y, metal), with a via at every change of metal."""
        length = 0
        run = [points[0]]
        for point in points[1:] + [None]:
            if point is not None and point[2] == run[-1][2] and (point[0] == run[0][0] or point[1] == run[0][1]):
                run.append(point)
                continue
            if len(points) > 1:
                length += self.wire(run[0][2], run[0][:2], run[-1][:2], net)
            if point is not None:
                if point[2] != run[-1][2]:
                    self.via("Via3", point[0], point[1], net)
                run = [point]
        return length

    # escapes from the latch pins

    def escape_latch(self, bit, latch):
        latch.ends = {}
        box = latch.box
        for port, down in (("GP", True), ("GN", True), ("D", False), ("PH", False)):
            metal, strap = latch.pins[port]
            if metal != "Metal2":
                raise ValueError(f"{latch.cell.name} has its {port} pin on {metal}, not on Metal2")
            goal = snap(box.bottom, PITCH) - PITCH if down else snap_up(box.top, PITCH) + PITCH
            window = (snap_up(box.left, PITCH), goal - PITCH if down else snap(box.bottom, PITCH),
                      snap(box.right, PITCH), snap_up(box.top, PITCH) if down else goal)
            maze = Maze(self.blocked, window, strap, latch.net(strap))
            points = maze.solve(lambda x, y, metal: metal == "Metal3" and (y <= goal if down else y >= goal))
            if points is None:
                raise ValueError(f"no free way out of {latch.cell.name} for its {port} pin")
            net = self.latch_net(bit, port)
            if maze.on_strap(points[0]):
                self.via("Via2", points[0][0], points[0][1], net)
            latch.ends[port] = (points[-1][0], points[-1][1], self.path(points, net))

    def latch_net(self, bit, port):
        return {"GP": f"GP{bit}", "GN": f"GN{bit}", "D": f"D{bit}", "PH": f"PH{self.phase_of(bit)}"}[port]

    # gate wires, all of one length

    def route_gates(self, array, latches):
        wires = {}
        for bit in range(BITS):
            for side in "PN":
                x, y, escaped = latches[bit].ends[f"G{side}"]
                pin = array.pins[f"G{side}{bit}"][1]
                wires[f"G{side}{bit}"] = (x, y, pin.center().x, escaped + (y - self.pin_top) + abs(x - pin.center().x))
        longest = max(wire[3] for wire in wires.values())
        for net, (x, y, pin_x, length) in wires.items():
            detour = snap((longest - length) / 2)
            low, high = self.track[f"{net}.low"], self.track[f"{net}.high"]
            turn = x + (detour if x > pin_x else -detour)
            points = [(x, y, "Metal3"), (x, high, "Metal3"), (x, high, "Metal4"), (turn, high, "Metal4"),
                      (turn, high, "Metal3"), (turn, low, "Metal3"), (turn, low, "Metal4"), (pin_x, low, "Metal4"),
                      (pin_x, low, "Metal3"), (pin_x, self.pin_top - WIRE, "Metal3")]
            if not detour:
                points = [(x, y, "Metal3"), (x, low, "Metal3")] + points[6:]
            self.path(points, net)
            self.lengths[net] = length + 2 * detour

    # outputs to the left edge, between VSS shields

    def route_outputs(self, array, left):
        for key in CHANNEL:
            net = "VSS" if key.startswith("SHIELD") else key
            pin = array.pins[key][1] if key in array.pins else self.shield_pin(array, key)
            x, y = pin.center().x, self.track[key]
            self.path([(x, pin.top - WIRE, "Metal3"), (x, y, "Metal3"), (x, y, "Metal4"), (left + VIA_END, y, "Metal4")], net)
            if net != "VSS":
                self.design.append(templates.pin(net, "Metal4", (left, y - WIRE // 2, left + PIN, y + WIRE // 2)))

    def shield_pin(self, array, key):
        """The shield column of the array beside the output pins, which carries no pin of its own."""
        outp, outn = array.pins["OUTP"][1], array.pins["OUTN"][1]
        step = outn.left - outp.left
        shift = -step if key == "SHIELD_P" else step
        return (outp if key == "SHIELD_P" else outn).moved(shift, 0).moved(0, -PIN)

    # supplies and the digital ring

    def supplies(self, array, latches, row, inner):
        """The ring around the row, VSS bridges to it, and the VDD bus over the row down to the mirror."""
        bus = self.bus
        for layer, shape in ring_shapes("ptap", inner, RING):
            self.add(layer, shape, None if layer == "pSD" else "VSS")

        # latch supplies
        for bit, latch in latches.items():
            _, strap = latch.pins["VSS"]
            for x in (strap.left, (strap.left + strap.right) // 2 - CLEAR // 2, strap.right - CLEAR):
                self.add("Metal2", (x, inner[1] - RING // 2, x + CLEAR, strap.top), "VSS")
            _, strap = latch.pins["VDD"]
            y = strap.center().y
            near = self.blocked["Metal3"] & kdb.Region(latch.box.enlarged(PITCH, 4 * PITCH))
            inputs = [latch.ends[port][0] for port in ("D", "PH")]
            taken = []
            for x in range(snap_up(strap.left + VIA_END, PITCH), strap.right - VIA_END, PITCH):
                drop = kdb.Box(x - WIRE // 2, y - VIA_END, x + WIRE // 2, bus)
                if (near & kdb.Region(drop.enlarged(SPACE - 1, SPACE - 1))).is_empty() \
                        and not any(abs(x - t) < 4 * PITCH for t in taken) and not any(abs(x - t) < PITCH for t in inputs):
                    taken.append(x)
            if not taken:
                raise ValueError(f"no room to reach the VDD strap of {latch.cell.name} from above")
            for x in taken:
                self.via("Via2", x, y, "VDD")
                self.path([(x, y, "Metal3"), (x, bus, "Metal3"), (x, bus, "Metal4")], "VDD")

        # the ring joined to the array's ring at both ends
        outer = self.array.outer
        for x in (max(inner[0], outer[0]), min(inner[2], outer[2]) - CLEAR):
            for layer in ("Metal1", "Metal2"):
                self.add(layer, (x, outer[3] - RING, x + CLEAR, inner[1]), "VSS")
        self.design.append(templates.pin("VSS", "Metal2", (inner[0], inner[3], inner[0] + PIN, inner[3] + RING)))

        # VDD bus and the trunk down the right side to the mirror's n-well tap
        trunk = snap_up(max(array.box.right, inner[2] + RING) + CLEAR + SUPPLY // 2, PITCH)
        self.add("Metal4", (row[0], bus - SUPPLY // 2, trunk + SUPPLY // 2, bus + SUPPLY // 2), "VDD")
        _, strap = array.pins["VDD"]
        y = strap.center().y
        window = (snap_up(strap.left, PITCH), y - 4 * PITCH, trunk, y + 2 * PITCH)
        points = Maze(self.blocked, window, strap).solve(lambda x, _, metal: metal == "Metal4" and x >= array.box.right + PITCH)
        if points is None:
            raise ValueError(f"no free way from the VDD strap of {self.array.name} to the right side")
        self.via("Via2", points[0][0], points[0][1], "VDD")
        self.path(points, "VDD")
        end = points[-1][1]
        self.add("Metal4", (points[-1][0] - VIA_END, end - WIRE // 2, trunk + SUPPLY // 2, end + WIRE // 2), "VDD")
        self.add("Metal3", (trunk - SUPPLY // 2, end - SUPPLY // 2, trunk + SUPPLY // 2, bus + SUPPLY // 2), "VDD")
        for y in (end, bus):
            self.via("Via3", trunk, y, "VDD")
        self.design.append(templates.pin("VDD", "Metal3", (trunk - SUPPLY // 2, bus - SUPPLY // 2 - PIN,
                                                           trunk + SUPPLY // 2, bus - SUPPLY // 2)))

    # data and phase pins above the ring

    def route_inputs(self, latches, inner):
        join = snap_up(inner[3] + RING + CLEAR, PITCH)
        top = join + CLEAR + PIN
        shared = {}
        for bit in ORDER:
            for port in ("D", "PH"):
                net = self.latch_net(bit, port)
                x, y, _ = latches[bit].ends[port]
                if port == "PH" and net in shared:
                    other = shared[net]
                    self.path([(x, y, "Metal3"), (x, join, "Metal3"), (x, join, "Metal4"), (other, join, "Metal4"),
                               (other, join, "Metal3")], net)
                    continue
                shared[net] = x
                self.path([(x, y, "Metal3"), (x, top - VIA_END, "Metal3")], net)
                self.design.append(templates.pin(net, "Metal3", (x - WIRE // 2, top - PIN, x + WIRE // 2, top)))

    def route_reference(self, array):
        _, strap = array.pins["IREF"]
        bottom = snap(array.box.bottom - PITCH, PITCH)
        window = (snap_up(strap.left - 20 * PITCH, PITCH), bottom - PITCH, snap(strap.right + 20 * PITCH, PITCH),
                  strap.top + 2 * PITCH)
        points = Maze(self.blocked, window, strap).solve(lambda x, y, metal: metal == "Metal3" and y <= bottom)
        if points is None:
            raise ValueError(f"no free way down from the IREF strap of {self.array.name}")
        self.via("Via2", points[0][0], points[0][1], "IREF")
        self.path(points + [(points[-1][0], bottom - PIN, "Metal3")], "IREF")
        x = points[-1][0]
        self.design.append(templates.pin("IREF", "Metal3", (x - WIRE // 2, bottom - PIN - VIA_END,
                                                            x + WIRE // 2, bottom - VIA_END)))

    def check_spacing(self):
        """Refuse a layout in which wires of two nets drawn here come closer than Mn.b."""
        nets = {}
        for layer, box, net in self.drawn:
            if net is not None and layer in tech.METALS:
                nets.setdefault((layer, net), kdb.Region()).insert(kdb.Box(*box))
        for (layer, net), shapes in nets.items():
            others = kdb.Region()
            for (other_layer, other), found in nets.items():
                if other_layer == layer and other != net:
                    others += found
            close = shapes.merged().sized(SPACE - 1) & others
            if not close.is_empty():
                raise ValueError(f"{self.name}: {net} comes within {SPACE} nm of another net on {layer} at {close.bbox()}")


def stretch(low, high):
    if high - low < SHORTEST:
        grow = snap_up((SHORTEST - (high - low)) / 2)
        low, high = low - grow, high + grow
    return low, high


class Placed:
    def __init__(self, cell, box, pins, shapes):
        self.cell, self.box, self.pins, self.shapes = cell, box, pins, shapes

    def net(self, strap):
        """The Metal3 and Metal4 of the cell that its vias join to the Metal2 strap."""
        shapes = self.shapes
        found = {"Metal3": shapes["Metal3"].interacting(shapes["Via2"].interacting(kdb.Region(strap))), "Metal4": kdb.Region()}
        while True:
            vias = shapes["Via3"].interacting(found["Metal3"])
            grown = {"Metal3": (shapes["Metal3"].interacting(vias.interacting(found["Metal4"])) + found["Metal3"]).merged(),
                     "Metal4": shapes["Metal4"].interacting(vias).merged()}
            if all(grown[metal].count() == found[metal].count() for metal in found):
                return found
            found = grown


class Maze:
    """Shortest way from a Metal2 strap over a grid of PITCH, Metal3 running vertically and Metal4 horizontally.

    A node is blocked when a wire through it, or the pad of a via on it, would come closer than
    Mn.b to a shape of blocked. The strap's own height is an extra row for Metal3 only.
    """

    def __init__(self, blocked, window, strap, own=None):
        x0, y0, x1, y1 = window
        self.strap = strap
        self.strap_y = strap.center().y
        self.xs = np.arange(x0, x1 + 1, PITCH)
        self.rows = set(range(y0, y1 + 1, PITCH))
        self.ys = np.array(sorted(self.rows | {self.strap_y}))
        self.free = {}
        area = kdb.Region(kdb.Box(x0 - PITCH, y0 - PITCH, x1 + PITCH, y1 + PITCH))
        pad = SHORTEST // 2
        for metal, across, along in (("Metal3", WIRE // 2, VIA_END), ("Metal4", VIA_END, WIRE // 2),
                                     ("pad3", WIRE // 2, pad), ("pad4", pad, WIRE // 2)):
            layer = {"pad3": "Metal3", "pad4": "Metal4"}.get(metal, metal)
            free = np.ones((len(self.xs), len(self.ys)), dtype=bool)
            if layer == "Metal4":
                free[:, [y not in self.rows for y in self.ys]] = False
            near = blocked[layer] & area
            if own is not None:
                near -= own[layer]
            for polygon in near.each():
                box = polygon.bbox()
                inside_x = (self.xs > box.left - SPACE - across) & (self.xs < box.right + SPACE + across)
                inside_y = (self.ys > box.bottom - SPACE - along) & (self.ys < box.top + SPACE + along)
                free[np.ix_(inside_x, inside_y)] = False
            self.free[metal] = free
        row = list(self.ys).index(self.strap_y)
        self.starts = [(i, row, "Metal3") for i, x in enumerate(self.xs)
                       if strap.left + HALF_VIA <= x <= strap.right - HALF_VIA and self.free["Metal3"][i, row]]
        if own is not None:
            for metal in own:
                for polygon in own[metal].each():
                    box = polygon.bbox()
                    columns = np.nonzero((self.xs >= box.left) & (self.xs <= box.right))[0]
                    rows = np.nonzero((self.ys >= box.bottom) & (self.ys <= box.top))[0]
                    self.starts += [(int(i), int(j), metal) for i in columns for j in rows if self.free[metal][i, j]
                                    and polygon.inside(kdb.Point(int(self.xs[i]), int(self.ys[j])))]

    def on_strap(self, point):
        x, y, metal = point
        return metal == "Metal3" and y == self.strap_y and self.strap.left <= x <= self.strap.right

    def solve(self, goal):
        """The nodes from the strap to the first node that meets goal, as (x, y, metal), or None."""
        queue = [(0, i, j, metal) for i, j, metal in self.starts]
        came = {start: None for start in self.starts}
        cost = {key: 0 for key in came}
        heapq.heapify(queue)
        while queue:
            spent, i, j, metal = heapq.heappop(queue)
            if spent > cost[(i, j, metal)]:
                continue
            x, y = int(self.xs[i]), int(self.ys[j])
            if goal(x, y, metal):
                found, key = [], (i, j, metal)
                while key is not None:
                    found.append((int(self.xs[key[0]]), int(self.ys[key[1]]), key[2]))
                    key = came[key]
                return found[::-1]
            steps = []
            if metal == "Metal3":
                steps += [(i, j + d, metal, abs(int(self.ys[j + d]) - y)) for d in (-1, 1) if 0 <= j + d < len(self.ys)]
            else:
                steps += [(i + d, j, metal, PITCH) for d in (-1, 1) if 0 <= i + d < len(self.xs)]
            other = "Metal4" if metal == "Metal3" else "Metal3"
            if self.free["pad3"][i, j] and self.free["pad4"][i, j]:
                steps.append((i, j, other, TURN))
            for a, b, layer, step in steps:
                if not self.free[layer][a, b]:
                    continue
                key = (a, b, layer)
                if spent + step < cost.get(key, float("inf")):
                    cost[key] = spent + step
                    came[key] = (i, j, metal)
                    heapq.heappush(queue, (spent + step, a, b, layer))
        return None
